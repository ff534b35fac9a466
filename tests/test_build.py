# Incremental build

from angler.build import build_all, layout
from angler.primitives import GuardRing, Mirror


def test_unchanged_cell_is_not_drawn_again(tmp_path):
    ring = GuardRing("ptap", 2.0, 2.0)
    print("drawing a ring twice")
    assert layout(ring, tmp_path) is True
    gds = tmp_path / "gds" / f"{ring.name}.gds"
    stamp = gds.stat().st_mtime_ns
    assert layout(ring, tmp_path) is False
    assert gds.stat().st_mtime_ns == stamp

    # a changed script, or a lost GDS, draws the cell again
    tcl = tmp_path / "tcl" / f"{ring.name}.tcl"
    tcl.write_text(tcl.read_text() + "# changed\n")
    assert layout(ring, tmp_path) is True
    gds.unlink()
    assert layout(ring, tmp_path) is True


def test_redrawn_subcell_redraws_its_parent(tmp_path, capsys):
    mirror = Mirror("nfet_01v8", 2.0, 0.5, 2, 1)
    build_all([mirror], tmp_path, jobs=1)
    ring = mirror.subcells()[0]
    (tmp_path / "gds" / f"{ring.name}.gds").unlink()
    capsys.readouterr()
    build_all([mirror], tmp_path, jobs=1)
    printed = capsys.readouterr().out
    print(printed)
    assert f"built {ring.name}" in printed
    assert f"built {mirror.name}" in printed
