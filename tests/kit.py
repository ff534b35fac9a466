# Kit model runs for the tests

import os
import subprocess
from pathlib import Path

SIGNOFF = Path("build/signoff/primitives")


def library(kind="combined"):
    """The combined library that sign-off loads, or the kit's ngspice library."""
    return Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.tech/{kind}/sky130.lib.spice"


def ngspice(deck, folder, corner="tt", kind="combined"):
    """Run a deck after the kit's models at one corner and return what it printed."""
    text = deck.replace(".control", f".lib {library(kind)} {corner}\n.control", 1)
    (Path(folder) / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    print(run.stdout[-400:])
    assert run.returncode == 0, run.stderr[-400:]
    assert "error" not in run.stdout.lower() + run.stderr.lower()
    return run.stdout


def signoff_log(bench, corner="tt"):
    """The run log of a bench at one corner of the last sign-off of the primitives."""
    path = SIGNOFF / "spec" / bench / corner / "run.log"
    assert path.is_file(), "run signoff on the primitives first (make check does)"
    return path.read_text()


def built_layers(name, layers, folder="build/gds"):
    """The layout of a built cell and the merged region of each named (layer, datatype)."""
    import klayout.db as kdb

    path = Path(folder) / f"{name}.gds"
    assert path.is_file(), "run make first (make check does)"
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    return layout, {key: kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
                    for key, layer in layers.items()}


def stand_in(folder, name, script):
    """Write an executable stand-in for a tool into folder/bin and return PATH with it first."""
    bin_dir = Path(folder) / "bin"
    bin_dir.mkdir(exist_ok=True)
    tool = bin_dir / name
    tool.write_text(script)
    tool.chmod(0o755)
    return f"{bin_dir}:{os.environ['PATH']}"


def read_gds(path, name):
    """The layout of a GDS file and its cell called name; a missing file or cell fails."""
    import klayout.db as kdb

    assert Path(path).is_file(), f"{path} is missing"
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    assert top is not None, f"{path} holds no cell {name}"
    return layout, top


def port_labels(layout, top, names, layers):
    """Layer name and position in nm of each label of names in the top cell, each exactly once
    and on one of layers, a map of (layer, datatype) to layer name."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text() or shape.text.string not in names:
                continue
            name = shape.text.string
            assert (info.layer, info.datatype) in layers, f"{name} on {info}"
            assert name not in found, f"{name} is labelled twice"
            found[name] = (layers[(info.layer, info.datatype)], shape.text.x, shape.text.y)
    missing = [name for name in names if name not in found]
    assert not missing, f"no label for {missing}"
    return found
