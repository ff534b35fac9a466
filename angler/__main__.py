# Angler command line

import argparse
import sys


def check_all(check, designs):
    """Run the enclosure check on every built cell whose design file declares a ring."""
    status, checked = 0, 0
    for cell, ring, _ in designs.records():
        if ring is None:
            continue
        checked += 1
        status = check.main([f"build/gds/{cell.name}.gds", cell.name]) or status
    if not checked:
        print("check-enclosure: no design file declares a ring", file=sys.stderr)
        return 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw every cell of the design files and write its netlist")
    build.add_argument("--jobs", type=int, default=2)
    layout = commands.add_parser("layout", help="draw one cell and its subcells")
    layout.add_argument("cell")
    commands.add_parser("bench", help="write the bench decks from the design files")
    commands.add_parser("area", help="print the area of every built cell")
    commands.add_parser("check-enclosure", help="GDS CELL [--ring ptap|nwell] [--designs PATH], or --all")
    argv = sys.argv[1:] if argv is None else argv

    from angler import designs

    # the check parses its own arguments
    if argv[:1] == ["check-enclosure"]:
        from angler.checks import enclosure as check
        if argv[1:] == ["--all"]:
            return check_all(check, designs)
        return check.main(argv[1:])

    arguments = parser.parse_args(argv)

    cells = designs.cells()
    if arguments.command == "build":
        from angler.build import build_all
        build_all(cells, jobs=arguments.jobs)
    elif arguments.command == "layout":
        from angler.build import build_all
        chosen = [cell for cell in cells if cell.name == arguments.cell]
        if not chosen:
            print(f"no design file describes {arguments.cell}", file=sys.stderr)
            return 1
        build_all(chosen, jobs=1)
    elif arguments.command == "bench":
        from angler import benches
        benches.write(cells)
    elif arguments.command == "area":
        from angler.area import report
        try:
            print("\n".join(report(cells)))
        except (FileNotFoundError, ValueError) as error:
            print(f"area: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
