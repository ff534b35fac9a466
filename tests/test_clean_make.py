# make on a clean clone writes only under build/ (R7)

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, **options)


def test_make_on_a_clean_clone_changes_no_tracked_file(tmp_path):
    clone = tmp_path / "clone"
    assert run(["git", "clone", "-q", str(ROOT), str(clone)]).returncode == 0

    # The clone's own .venv would take minutes to install. The environment that runs these
    # tests holds the same packages; the clone's own package comes first on PYTHONPATH, and a
    # fresh stamp stands for the clone's installed environment.
    stamp = tmp_path / "installed"
    stamp.touch()
    env = {**os.environ, "PYTHONPATH": str(clone)}
    found = run([sys.executable, "-c", "import angler; print(angler.__file__)"], cwd=clone, env=env)
    assert found.stdout.strip().startswith(str(clone)), found.stdout + found.stderr

    result = run(["make", "-C", str(clone), f"PYTHON={sys.executable}", f"INSTALLED={stamp}", "JOBS=2"], env=env)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0

    changed = run(["git", "status", "--porcelain"], cwd=clone)
    print(f"git status after make: {changed.stdout!r}")
    assert changed.returncode == 0 and changed.stdout == ""
    lef = clone / "build" / "lef" / "vco.lef"
    assert lef.is_file() and lef.read_text() == (clone / "lef" / "vco.lef").read_text()
