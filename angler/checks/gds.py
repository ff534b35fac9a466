# Reading a GDS for the project's checks

from pathlib import Path

import klayout.db as kdb

GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path, error):
    """The layout of one GDS file; a missing file, another format or a file that KLayout
    cannot read raises error with the reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")

    # Check the GDS header first, because KLayout guesses the format from the content
    # and could take a text file for one of its text formats.
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise error(f"{path} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as message:
        reason = str(message).splitlines()[0] if str(message) else "no reason given"
        raise error(f"cannot read {path}: {reason}") from None
    return layout
