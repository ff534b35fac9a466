# Guard-ring enclosure check tests

from pathlib import Path

import pytest

from angler.build import layout, ordered
from angler.checks.enclosure import EnclosureError, check, main
from angler.designs import records
from cases.enclosure_cases import build

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = Path(__file__).parent / "cases" / "enclosure_designs.toml"
REAL = "mirror_n_w2_l0p5_f4_r1_d1"

PASSING = [
    ("ptap_nfet", "ptap"),
    ("nwell_pfet", "nwell"),
    ("ring_alone", "ptap"),
    ("ring_cells", "ptap"),
    ("nwell_thinned", "nwell"),
    ("res_rpm_inside", "ptap"),
    ("capm_to_edge", "ptap"),
    ("ptap_varactor", "ptap"),
]

FAILING = [
    ("ptap_gap", "ptap", "not closed"),
    ("nfet_alone", "ptap", "no ptap ring"),
    ("nwell_pfet", "ptap", "no ptap ring"),
    ("ptap_nfet", "nwell", "no nwell ring"),
    ("ptap_in_nwell", "ptap", "no ptap ring"),
    ("nwell_clipped", "nwell", "not closed"),
    ("ptap_outside", "ptap", "outside the ptap ring"),
    ("ptap_half", "ptap", "outside the ptap ring"),
    ("res_rpm_outside", "ptap", "outside the ptap ring"),
    ("res_urpm_outside", "ptap", "outside the ptap ring"),
    ("capm_past_edge", "ptap", "outside the ptap ring"),
    ("cap2m_outside", "ptap", "outside the ptap ring"),
    ("varactor_outside", "ptap", "outside the ptap ring"),
]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("enclosure")
    print(f"writing enclosure cases to {folder.name}")
    return build(folder)


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """A built mirror, its name and its declared ring."""
    declared = [(record.cell, record.ring) for record in records(ROOT / "designs")
                if record.cell.prefix == "mirror" and record.ring]
    assert declared, "the design files declare no mirror with a ring"

    # prefer the usual mirror, but follow the design files when they no longer hold it
    cell, ring = next(((cell, ring) for cell, ring in declared if cell.name == REAL), declared[0])
    built = ROOT / "build" / "gds" / f"{cell.name}.gds"
    if built.is_file():
        print(f"checking {built.relative_to(ROOT)}")
        return built, cell.name, ring

    # build the cell and its ring here, because a missing build must not skip the test
    folder = tmp_path_factory.mktemp("build")
    for part in ordered([cell]):
        print(f"building {part.name} with Magic")
        gds = layout(part, build=folder)
    return gds, cell.name, ring


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    print(f"exit {code}: {(out or err).strip()}")
    return code, out, err


def passes(capsys, *argv):
    code, out, err = run(capsys, *argv)
    assert code == 0
    assert err == ""
    assert out.count("\n") == 1 and "ring closed" in out
    return out


def fails(capsys, fragment, *argv):
    code, out, err = run(capsys, *argv)
    assert code != 0
    assert out == ""
    assert err.count("\n") == 1 and fragment in err
    return err


# check rings that pass and fail

@pytest.mark.parametrize("cell, ring", PASSING)
def test_passes(cases, capsys, cell, ring):
    passes(capsys, cases["cells"], cell, "--ring", ring)
    assert check(cases["cells"], cell, ring).startswith(cell)


@pytest.mark.parametrize("cell, ring, fragment", FAILING)
def test_fails(cases, capsys, cell, ring, fragment):
    fails(capsys, fragment, cases["cells"], cell, "--ring", ring)
    with pytest.raises(EnclosureError, match=fragment):
        check(cases["cells"], cell, ring)


def test_standalone_ring_reports_no_devices(cases):
    assert "no devices" in check(cases["cells"], "ring_alone", "ptap")


def test_varactor_gate_counts_as_a_device(cases):
    assert check(cases["cells"], "ptap_varactor", "ptap").endswith("around 1 device")


# read declarations

@pytest.mark.parametrize("cell", ["ptap_nfet", "nwell_pfet", "ring_alone"])
def test_declared_ring(cases, capsys, cell):
    passes(capsys, cases["cells"], cell, "--designs", DESIGNS)


def test_declared_ring_of_the_other_kind_is_overridden(cases, capsys):
    fails(capsys, "no nwell ring", cases["cells"], "ptap_nfet", "--ring", "nwell",
          "--designs", DESIGNS)


@pytest.mark.parametrize("cell, fragment", [
    ("undeclared_nfet", "describes undeclared_nfet"),
    ("no_ring_entry", "declares no guard ring"),
    ("bad_kind_entry", "unknown ring kind 'moat'"),
])
def test_declaration_missing_or_wrong(cases, capsys, cell, fragment):
    fails(capsys, fragment, cases["cells"], cell, "--designs", DESIGNS)
    with pytest.raises(EnclosureError, match=fragment):
        check(cases["cells"], cell, design_dir=DESIGNS)


def test_undeclared_cell_in_primitive_designs(cases, capsys):
    fails(capsys, "describes ptap_nfet", cases["cells"], "ptap_nfet", "--designs", ROOT / "designs")


def test_unknown_ring_kind(cases, capsys):
    fails(capsys, "unknown ring kind", cases["cells"], "ptap_nfet", "--ring", "moat")


def test_missing_design_file(cases, capsys, tmp_path):
    fails(capsys, "cannot read design file", cases["cells"], "ptap_nfet",
          "--designs", tmp_path / "absent.toml")


def test_garbled_design_file(cases, capsys, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = ptap_nfet\n")
    fails(capsys, "cannot read design file", cases["cells"], "ptap_nfet", "--designs", garbled)


# reject unreadable inputs

@pytest.mark.parametrize("name, fragment", [
    ("text", "is not a GDS file"),
    ("truncated", "cannot read"),
])
def test_unreadable_gds(cases, capsys, name, fragment):
    fails(capsys, fragment, cases[name], "ptap_nfet", "--ring", "ptap")


def test_missing_gds(cases, capsys, tmp_path):
    fails(capsys, "does not exist", tmp_path / "absent.gds", "ptap_nfet", "--ring", "ptap")


def test_unknown_cell(cases, capsys):
    fails(capsys, "holds no cell nocell", cases["cells"], "nocell", "--ring", "ptap")


def test_missing_argument(capsys):
    fails(capsys, "required", "only_a_path.gds")


# keep the listed misses of tests/MISSES.rst

@pytest.mark.xfail(strict=True, reason="listed miss: mixed_rings, each polarity in its own ring")
@pytest.mark.parametrize("ring", ["ptap", "nwell"])
def test_miss_mixed_rings(cases, ring):
    check(cases["cells"], "mixed_rings", ring)


@pytest.mark.xfail(strict=True, reason="listed miss: kissing_corner, ring joined at one point")
def test_miss_kissing_corner(cases):
    with pytest.raises(EnclosureError):
        check(cases["cells"], "kissing_corner", "ptap")


@pytest.mark.xfail(strict=True, reason="listed miss: uncontacted_ring, tap with no contact")
def test_miss_uncontacted_ring(cases):
    with pytest.raises(EnclosureError):
        check(cases["cells"], "uncontacted_ring", "ptap")


# check a built primitive

def test_real_mirror_declared_ring(real, capsys):
    gds, name, ring = real
    passes(capsys, gds, name, "--designs", ROOT / "designs")
    assert f"{ring} ring closed" in check(gds, name, design_dir=ROOT / "designs")


def test_real_mirror_other_ring(real, capsys):
    gds, name, ring = real
    other = "nwell" if ring == "ptap" else "ptap"
    fails(capsys, f"no {other} ring", gds, name, "--ring", other, "--designs", ROOT / "designs")
