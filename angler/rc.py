# R+C extraction of the project's own

import re
import signal
import subprocess
import sys
from pathlib import Path

from angler.build import MAGIC_MINUTES, magicrc

DONE = "RC EXTRACTION DONE"
FAILED = "RC EXTRACTION FAILED:"

# Magic's extresist also moves every coupling capacitor onto the substrate of both its
# nets (as rnode capacitance in the .res.ext), and ext2spice keeps the coupling capacitor
# as well, so zero the rnode capacitance before writing the netlist. This was tried only
# on nets that keep their port node, so a net that extresist replaces whole (killnode)
# stops the extraction.
ZERO_NODE_CAPS = r"""proc zero_node_caps {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line {^killnode\s+(\S+)} $text -> net]} {
        error "extresist replaced net $net whole"
    }
    regsub -all -line {^(rnode\s+"[^"]*"\s+\S+)\s+\S+} $text {\1 0} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
"""

# Flatten with -dotoplabels, so that the ports of placed cells (the guard ring's vss)
# keep their plain names. Under a hierarchical name, extresist reaches the net that
# holds every varactor's substrate pin and Magic 8.3.629 crashes there.
SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds read {gds}
load {cell}
flatten -dotoplabels {flat}
load {flat}
select top cell
port makeall
extract all
{ignore}extresist tolerance 0.001
extresist all
zero_node_caps {flat}.res.ext
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {flat}.spice
}} problem]}} {{
puts "{failed} $problem"
}} else {{
puts "{done}"
}}
quit -noprompt
"""


class ExtractionError(Exception):
    pass


def script(cell, gds, ignore):
    lines = "".join(f"extresist ignore {net}\n" for net in ignore)
    return ZERO_NODE_CAPS + SCRIPT.format(gds=gds, cell=cell, flat=f"{cell}_flat", ignore=lines,
                                          done=DONE, failed=FAILED)


def subckt_ports(text, name):
    """The port list of one subcircuit, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise ExtractionError(f"no subcircuit {name} in the netlist")
    return match.group(0), match.group(1).replace("\n+", " ").split()


def finish(raw, cell, ports, ignore):
    """Magic's netlist under the cell's own name and the schematic's port order.

    Fails where the ports differ from the schematic's, or where a port outside
    ignore is not a terminal of any resistor.
    """
    flat = f"{cell}_flat"
    header, found = subckt_ports(raw, flat)
    if sorted(found) != sorted(ports):
        raise ExtractionError(f"ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")

    # check every port outside ignore for a resistor
    terminals = set()
    resistors = 0
    for line in raw.splitlines():
        if line[:1].lower() == "r":
            resistors += 1
            terminals.update(line.split()[1:3])
    bare = [port for port in ports if port not in ignore and port not in terminals]
    if bare:
        raise ExtractionError(f"no resistor on port {', '.join(bare)}")

    # rename the subcircuit and set the schematic's port order
    body = raw.replace(header, f".subckt {cell} {' '.join(ports)}", 1)
    body = re.sub(r"^\.ends\b.*$", f".ends {cell}", body, count=1, flags=re.M)
    body = body.split("\n", 1)[1] if body.startswith("*") else body
    kept = ", ".join(ignore) or "no net"
    title = f"* {cell}: Magic R+C extraction, {kept} left out of the resistance network\n"
    return title + body, resistors


def current(tcl, script_text, netlist, gds):
    """True where the last extraction ran this script on this layout and left its netlist."""
    return (tcl.is_file() and tcl.read_text() == script_text and netlist.is_file()
            and netlist.stat().st_mtime_ns >= gds.stat().st_mtime_ns)


def exit_reason(code):
    if code < 0:
        try:
            return f"Magic died on signal {signal.Signals(-code).name} (exit {code})"
        except ValueError:
            return f"Magic died on signal {-code}"
    return f"Magic exited with {code}"


def extract(cell, ignore=("vss",), build="build", force=False):
    """Write build/rc/CELL.spice from the cell's GDS.

    Returns the resistor count, or None where the netlist was already current.
    Raises ExtractionError, with any older netlist removed, where it cannot be made.
    """
    build = Path(build).resolve()
    gds = build / "gds" / f"{cell.name}.gds"
    folder = build / "rc" / cell.name
    tcl = folder / "extract.tcl"
    netlist = build / "rc" / f"{cell.name}.spice"
    try:
        _, ports = subckt_ports(cell.spice(), cell.name)
        unknown = [net for net in ignore if net not in ports]
        if unknown:
            raise ExtractionError(f"rc_ignore names {', '.join(unknown)}, which is no port of the schematic")
        if not gds.is_file():
            raise ExtractionError(f"no layout {gds}")
        text = script(cell.name, gds, ignore)
        if not force and current(tcl, text, netlist, gds):
            return None
        netlist.unlink(missing_ok=True)
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.iterdir():
            old.unlink()
        tcl.write_text(text)

        # run Magic in the cell's own folder
        log = folder / "magic.txt"
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)]
        try:
            with open(log, "w") as output:
                run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                     stderr=subprocess.STDOUT, timeout=MAGIC_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"Magic took more than {MAGIC_MINUTES} minutes; see {log}")
        if run.returncode != 0:
            raise ExtractionError(f"{exit_reason(run.returncode)}; see {log}")
        raw = folder / f"{cell.name}_flat.spice"
        printed = log.read_text()
        problem = re.search(rf"^{FAILED}\s*(.*)$", printed, re.M)
        if problem:
            raise ExtractionError(f"{problem.group(1)}; see {log}")
        if DONE not in printed or not raw.is_file():
            raise ExtractionError(f"Magic wrote no netlist; see {log}")

        text, resistors = finish(raw.read_text(), cell.name, ports, ignore)
        netlist.write_text(text)
        return resistors
    except ExtractionError:
        netlist.unlink(missing_ok=True)
        raise


def extract_all(requests, build="build"):
    """Extract each (cell, ignore) in turn and print each outcome."""
    for cell, ignore in requests:
        try:
            resistors = extract(cell, ignore, build)
        except ExtractionError as error:
            print(f"R+C extraction failed on {cell.name}, which has no R+C netlist now: {error}",
                  file=sys.stderr, flush=True)
            continue
        if resistors is None:
            print(f"R+C up to date {cell.name}", flush=True)
        else:
            print(f"R+C extracted {cell.name} ({resistors} resistors)", flush=True)
