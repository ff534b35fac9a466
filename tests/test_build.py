# Incremental build

from angler.build import build_all, layout
from angler.designs import cells as records_cells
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


def test_equal_entries_give_one_cell(tmp_path, capsys):
    designs = tmp_path / "designs"
    designs.mkdir()
    entry = "[[resstring]]\nw = 0.35\nl = 1.0\nunits = 2\ndummies = 1\npitch = 0.84\n"
    (designs / "twice.toml").write_text(entry + "\n" + entry)
    cells = records_cells(designs)
    assert len(cells) == 2 and cells[0].name == cells[1].name
    capsys.readouterr()
    built = build_all(cells, tmp_path / "build", jobs=2)
    printed = capsys.readouterr().out
    print(printed)
    assert [cell.name for cell in built].count(cells[0].name) == 1
    assert printed.count(f"built {cells[0].name}") == 1
