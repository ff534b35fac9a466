# The VCO's planted faults: each patch applies to a copy, and the copy's design entries,
# netlists and Tcl scripts are written without Magic, so that a refusal shows before
# sign-off runs (R16, R18)

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
VCO_FAULTS = ("varactor_half_width", "vc_mirror_shrunk", "vf_short", "guard_ring_removed")

# writes the Tcl script and the netlist of every VCO cell and every cell that it places, with
# relative paths, so that the scripts of two copies can be compared line by line
RENDER = """
import sys
from pathlib import Path
from angler.blocks.vco import Design
from angler.build import ordered
out = Path(sys.argv[1])
out.mkdir(parents=True)
for cell in ordered([cell for cell, _ in Design.load().layouts()]):
    (out / f"{cell.name}.tcl").write_text(cell.script("mag", f"gds/{cell.name}.gds"))
    (out / f"{cell.name}.spice").write_text(cell.spice())
"""


def copy_project(folder):
    folder.mkdir()
    for part in ("angler", "designs", "tests"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def render(project, out):
    result = subprocess.run([sys.executable, "-c", RENDER, str(out)], cwd=project, capture_output=True, text=True,
                            env={"PYTHONPATH": str(project), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr[-2000:]
    return {path.name: path.read_text() for path in out.iterdir() if path.is_file()}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return render(copy_project(folder / "project"), folder / "views")


def patched(tmp_path, fault):
    project = copy_project(tmp_path / "project")
    with open(FAULTS / f"{fault}.patch") as handle:
        result = subprocess.run(["patch", "-p1"], cwd=project, stdin=handle, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return render(project, tmp_path / "views")


@pytest.mark.parametrize("fault", VCO_FAULTS)
def test_patch_says_it_is_a_test_bug(fault):
    first = (FAULTS / f"{fault}.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug: the " + fault + " fault")


def test_varactor_half_width_builds(tmp_path, clean):
    views = patched(tmp_path, "varactor_half_width")
    assert "varactor_w1p75_l0p5_n1_d0_st.tcl" in views and "varactor_w1p75_l0p5_n1_d0_st.tcl" not in clean
    assert "w=1.75 l=0.5" in views["vco_stage.spice"] and "w=3.5 l=0.5" in clean["vco_stage.spice"]
    # nothing else is re-sized: the bias and the buffer are the clean ones
    assert views["vco_bias.tcl"] == clean["vco_bias.tcl"] and views["vco_buffer.tcl"] == clean["vco_buffer.tcl"]


def test_vc_mirror_shrunk_builds(tmp_path, clean):
    views = patched(tmp_path, "vc_mirror_shrunk")
    coarse = [line for line in views["vco_bias.spice"].splitlines() if line.startswith("xcoarse")]
    assert coarse and coarse[0].endswith("w=1.0 l=0.5"), coarse
    assert views["vco_stage.tcl"] == clean["vco_stage.tcl"]


def test_vf_short_builds_with_the_strap_only(tmp_path, clean):
    views = patched(tmp_path, "vf_short")
    added = [line for line in views["vco.tcl"].splitlines() if line not in clean["vco.tcl"].splitlines()]
    print(added)
    assert added and all("metal3" in line or line.startswith("box") for line in added)
    assert views["vco.spice"] == clean["vco.spice"]


def test_guard_ring_removed_builds_without_the_ring(tmp_path, clean):
    views = patched(tmp_path, "guard_ring_removed")
    placed = [line for line in clean["vco.tcl"].splitlines() if line.startswith("getcell guardring_ptap")]
    assert len(placed) == 1
    assert placed[0] not in views["vco.tcl"]
    assert views["vco.spice"] == clean["vco.spice"]
