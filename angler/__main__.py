# Angler command line

import argparse
import sys


def check_all(check, designs):
    """Run the enclosure check on every built cell whose design file declares a ring,
    the VCO's cells among them."""
    status, checked = 0, 0
    rings = [(record.cell.name, record.ring) for record in designs.records() if record.ring is not None]
    from angler.blocks import vco
    if vco.DESIGN.is_file():
        rings += sorted(vco.Design.load().rings().items())
    for name, ring in rings:
        checked += 1
        status = check.main([f"build/gds/{name}.gds", name, "--ring", ring]) or status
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
    commands.add_parser("check-duplicates", help="GDS [GDS ...]: fail where two cells hold the same geometry")
    commands.add_parser("size", help="vco [--check] [--jobs N]: size the VCO by C.V/I at every corner")
    argv = sys.argv[1:] if argv is None else argv

    from angler import designs

    # the check parses its own arguments
    if argv[:1] == ["check-enclosure"]:
        from angler.checks import enclosure as check
        if argv[1:] == ["--all"]:
            return check_all(check, designs)
        return check.main(argv[1:])

    if argv[:1] == ["check-duplicates"]:
        from angler.checks import duplicates
        return duplicates.main(argv[1:])

    # the sizing script parses its own arguments
    if argv[:2] == ["size", "vco"]:
        from angler.sizing import vco as sizing
        return sizing.main(argv[2:])

    arguments = parser.parse_args(argv)

    cells = designs.cells()
    requests = designs.rc_requests()

    # the VCO's own cells follow the library; a project without its design file has no VCO
    from angler.blocks import vco
    design = vco.Design.load() if vco.DESIGN.is_file() else None
    if design is not None:
        laid_out = design.layouts()
        cells += [cell for cell, _ in laid_out]
        requests += laid_out

    if arguments.command in ("build", "layout"):
        from angler.build import build_all
        from angler.rc import extract_all

        chosen = cells
        if arguments.command == "layout":
            chosen = [cell for cell in cells if cell.name == arguments.cell]
            if not chosen:
                print(f"no design file describes {arguments.cell}", file=sys.stderr)
                return 1
        build_all(chosen, jobs=arguments.jobs if arguments.command == "build" else 1)

        # a failed R+C extraction leaves no netlist, so sign-off's pex fails on that cell,
        # but it must not stop the build, because lvs still has to judge the layout
        names = {cell.name for cell in chosen}
        extract_all([request for request in requests if request[0].name in names])

        if arguments.command == "build":
            if design is None:
                print(f"no {vco.DESIGN}, so no VCO schematic is written", flush=True)
                return 0
            print(f"wrote {vco.write(design)}", flush=True)

            # every layout and schematic is written by now, so a missing stage netlist stops nothing else
            try:
                print(f"wrote {vco.write_rc_stages(design)}", flush=True)
            except (vco.DesignError, ValueError, OSError) as error:
                print(f"build: no VCO with extracted stages: {error}", file=sys.stderr)
                return 1
    elif arguments.command == "bench":
        from angler import benches
        benches.write(designs.cells())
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
