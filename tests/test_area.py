# Area report

import json
from pathlib import Path

import pytest

from angler import designs
from angler.area import limits, report
from angler.primitives import GuardRing

REPORT = Path("build/signoff/primitives/report.json")


class Block:
    """A stand-in cell of a given area."""

    def __init__(self, name, area):
        self.name = name
        self.area = area

    def area_um2(self, gds_dir):
        return self.area


def test_area_matches_signoff():
    assert REPORT.is_file(), "run signoff on the primitives first (make check does)"
    figures = json.loads(REPORT.read_text())["figures"]
    cell = "mirror_n_w2_l0p5_f2_r1_d1"
    ours = next(item for item in designs.cells() if item.name == cell).area_um2()
    print(f"{cell}: {ours:.4f} um2 here, {figures[cell + '.area_um2']} um2 in sign-off")
    assert ours == pytest.approx(figures[cell + ".area_um2"], rel=1e-4)


@pytest.mark.parametrize("ring, side", [
    # tap ring 4 + 2 x 0.6 um, with 0.125 um of p+ implant past the tap
    (GuardRing("ptap", 4.0, 4.0), 5.2 + 2 * 0.125),
    # the same inside 0.2 um of n-well
    (GuardRing("nwell", 4.0, 4.0), 5.2 + 2 * 0.2),
])
def test_ring_area_by_hand(ring, side):
    assert ring.area_um2() == pytest.approx(side * side, rel=1e-6)


def test_limits_come_from_the_specification():
    bounds = limits()
    assert bounds["vco"] == 12000
    assert bounds["dac"] == 6000


@pytest.mark.parametrize("first, second", [(12000, 9000), (9000, 12000)])
def test_lesser_bound_in_both_file_orders(tmp_path, first, second):
    for name, bound in (("a", first), ("b", second)):
        (tmp_path / f"{name}.limits.toml").write_text(
            f'[[spec]]\nname = "area"\nfigure = "vco.area_um2"\nmax = {bound}\n')
    bounds = limits(tmp_path)
    print(bounds)
    assert bounds == {"vco": 9000}


@pytest.mark.parametrize("area, verdict", [(12000.01, "OVER"), (12000, "met"), (11999.99, "met")])
def test_report_just_past_limit(area, verdict):
    lines = report([Block("vco", area)])
    print("\n".join(lines))
    assert lines[1].split()[-1] == verdict


def test_report_fails_on_unbuilt_cell(tmp_path):
    with pytest.raises(FileNotFoundError):
        report([GuardRing("ptap", 4.0, 4.0)], gds_dir=tmp_path)


def test_report_fails_on_garbled_gds(tmp_path):
    ring = GuardRing("ptap", 4.0, 4.0)
    (tmp_path / f"{ring.name}.gds").write_text("not a layout")
    with pytest.raises(Exception):
        ring.area_um2(tmp_path)
