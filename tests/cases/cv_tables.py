# Damaged C-V tables

from pathlib import Path


def build(committed, folder):
    """Write damaged copies of the committed table into folder and return them by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(committed).read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    rows = lines[header + 1:]
    first = rows[0].split(",")
    second = rows[1].split(",")

    # break one thing in each copy
    cases = {
        "empty": [],
        "comments_only": lines[:header],
        "renamed_column": lines[:header] + [lines[header].replace("c_ss_ff", "c_sf_ff")] + rows,
        "word_in_row": lines[:header + 1] + [rows[0].replace(",", ",about ", 1)] + rows[1:],
        "short_row": lines[:header + 1] + [rows[0].rsplit(",", 1)[0]] + rows[1:],
        "missing_row": lines[:header + 1] + rows[:-1],
        "negative": lines[:header + 1] + [rows[0].replace(",", ",-", 1)] + rows[1:],
        "unsorted": lines[:header + 1] + [rows[1], rows[0]] + rows[2:],
        "zero": lines[:header + 1] + [",".join(first[:-1] + ["0"])] + rows[1:],
        "repeated_difference": lines[:header + 1] + [rows[0], ",".join(first[:1] + second[1:])] + rows[2:],
        "nan": lines[:header + 1] + [rows[0].split(",")[0] + ",nan,1,1"] + rows[1:],
    }
    paths = {}
    for name, content in cases.items():
        paths[name] = folder / f"{name}.csv"
        paths[name].write_text("\n".join(content) + ("\n" if content else ""))
    return paths


if __name__ == "__main__":
    import sys

    for name, path in build(sys.argv[1], sys.argv[2]).items():
        print(f"wrote {name}: {path}")
