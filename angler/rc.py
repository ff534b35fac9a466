# R+C extraction of the project's own

import hashlib
import re
import signal
import subprocess
import sys
from pathlib import Path

from angler.build import MAGIC_MINUTES, magicrc
from angler import network

DONE = "RC EXTRACTION DONE"
FAILED = "RC EXTRACTION FAILED:"
LABELS = "RC LABELS:"

# Make the schematic's ports the flat cell's only ports and turn every other port back
# into a plain label, which then only names its net. Labels come back from the GDS as
# ports wherever they were drawn as ports, and a schematic port may be a plain label.
KEEP_PORTS = r"""proc keep_ports {ports} {
    port makeall
    set indices {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        lappend indices $index
    }
    foreach index $indices {
        if {[port $index name] ni $ports} {
            port $index remove
        }
    }
}
"""

# Print the top cell's labels, one name once.
LIST_LABELS = r"""proc list_labels {} {
    select top cell
    select area labels
    set names [lsort -unique [lmap label [lindex [what -list] 1] {lindex $label 0}]]
    select clear
    puts "%s $names"
}
""" % LABELS

# Magic's extresist also moves every coupling capacitor onto the substrate of both its
# nets (as rnode capacitance in the .res.ext), and ext2spice keeps the coupling capacitor
# as well, so zero the rnode capacitance before writing the netlist.
#
# A net without a label keeps no node of its own name: extresist writes killnode for it,
# and ext2spice then drops the net's own capacitance and its coupling capacitors with the
# node. Drop the killnode line instead and give the original name to the network node
# nearest the net's first tile, so that the net keeps its capacitors and the resistance
# network hangs on its node as on a labelled net.
MEND_RES_EXT = r"""proc mend_res_ext {cell} {
    set handle [open $cell.ext]
    set ext [read $handle]
    close $handle
    set handle [open $cell.res.ext]
    set lines [split [read $handle] \n]
    close $handle

    # first tile of every net
    foreach line [split $ext \n] {
        if {[string match "node *" $line]} {
            set start([lindex $line 1]) [lrange $line 4 5]
        }
    }

    # network nodes of each net, under the stem that extresist gives them
    foreach line $lines {
        if {[string match "rnode *" $line] && [regexp {^(.*)\.[nt][0-9]+$} [lindex $line 1] -> stem]} {
            lappend network($stem) [lindex $line 1] [lindex $line 4] [lindex $line 5]
        }
    }

    # rename the nearest node of each killed net
    set kept {}
    set renames {}
    foreach line $lines {
        if {![string match "killnode *" $line]} {
            lappend kept $line
            continue
        }
        set net [lindex $line 1]
        if {![info exists start($net)]} {
            error "extresist replaced net $net, which $cell.ext does not hold"
        }
        regsub {[#!]$} $net {} stem
        if {![info exists network($stem)]} {
            error "extresist replaced net $net by no network"
        }
        lassign $start($net) x y
        set best {}
        foreach {name node_x node_y} $network($stem) {
            set distance [expr {abs($node_x - $x) + abs($node_y - $y)}]
            if {$best eq {} || $distance < $nearest} {
                set best $name
                set nearest $distance
            }
        }
        lappend renames "\"$best\"" "\"$net\""
    }
    set text [string map $renames [join $kept \n]]

    regsub -all -line {^(rnode\s+"[^"]*"\s+\S+)\s+\S+} $text {\1 0} text
    set handle [open $cell.res.ext w]
    puts -nonewline $handle $text
    close $handle
}
"""

# Flatten with -dotoplabels, which keeps the top cell's labels only: a placed cell's
# labels could name a net of the top cell or tie two nets of the same name together.
# Under a placed cell's hierarchical name, extresist reaches the net that holds every
# varactor's substrate pin and Magic 8.3.629 crashes there.
SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds read {gds}
load {cell}
flatten -dotoplabels {flat}
load {flat}
select top cell
keep_ports {{{ports}}}
list_labels
extract all
{ignore}extresist tolerance 0.001
extresist all
mend_res_ext {flat}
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


def script(cell, gds, ports, ignore):
    lines = "".join(f"extresist ignore {net}\n" for net in ignore)
    return KEEP_PORTS + LIST_LABELS + MEND_RES_EXT + SCRIPT.format(
        gds=gds, cell=cell, flat=f"{cell}_flat", ports=" ".join(ports), ignore=lines,
        done=DONE, failed=FAILED)


def subckt_ports(text, name):
    """The port list of one subcircuit, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise ExtractionError(f"no subcircuit {name} in the netlist")
    return match.group(0), match.group(1).replace("\n+", " ").split()


def finish(raw, cell, ports, ignore, labels=()):
    """Magic's netlist under the cell's own name and the schematic's port order, with the
    top cell's labels that are no port, which name inner nets.

    Fails where the ports differ from the schematic's, where a port outside ignore is
    not a terminal of any resistor, or where a label names no net of the netlist.
    """
    flat = f"{cell}_flat"
    header, found = subckt_ports(raw, flat)
    if sorted(found) != sorted(ports):
        raise ExtractionError(f"ports {' '.join(found)} differ from the schematic's {' '.join(ports)}")

    # check every port outside ignore for a resistor
    terminals = set()
    nodes = set()
    for line in raw.splitlines():
        if line[:1].lower() == "r":
            terminals.update(line.split()[1:3])
        if line[:1].lower() in ("r", "c", "x"):
            nodes.update(line.split()[1:])
    bare = [port for port in ports if port not in ignore and port not in terminals]
    if bare:
        raise ExtractionError(f"no resistor on port {', '.join(bare)}")

    # check that every inner label names a net
    inner = sorted(set(labels) - set(ports))
    lost = [name for name in inner if name not in nodes]
    if lost:
        raise ExtractionError(f"label {', '.join(lost)} names no net of the netlist")

    # rename the subcircuit and set the schematic's port order
    body = raw.replace(header, f".subckt {cell} {' '.join(ports)}", 1)
    body = re.sub(r"^\.ends\b.*$", f".ends {cell}", body, count=1, flags=re.M)
    body = body.split("\n", 1)[1] if body.startswith("*") else body

    # eliminate the network's inner nodes that carry resistors only
    try:
        reduction = network.reduce(body, keep=[*ports, *inner])
    except ValueError as error:
        raise ExtractionError(f"the resistance network cannot be reduced: {error}")
    kept = ", ".join(ignore) or "no net"
    named = f"inner nets {' '.join(inner)}" if inner else "no inner net"
    title = (f"* {cell}: Magic R+C extraction, {kept} left out of the resistance network, "
             f"{named} named by a label\n"
             f"* resistance network reduced from {reduction.nodes_before} nodes and "
             f"{reduction.resistors_before} resistors to {reduction.nodes_after} and "
             f"{reduction.resistors_after}\n")
    return title + reduction.text, reduction.resistors_after, inner


def route_digest():
    """A digest of the route's own code, so that a changed route extracts again."""
    digest = hashlib.sha256()
    for module in (__file__, network.__file__):
        digest.update(Path(module).read_bytes())
    return digest.hexdigest()[:16]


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
        text = f"# angler.rc {route_digest()}\n" + script(cell.name, gds, ports, ignore)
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

        listed = re.search(rf"^{LABELS}(.*)$", printed, re.M)
        if not listed:
            raise ExtractionError(f"Magic listed no labels; see {log}")
        text, resistors, _ = finish(raw.read_text(), cell.name, ports, ignore, listed.group(1).split())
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
