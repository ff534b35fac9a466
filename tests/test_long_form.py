# VCO long-form report

import json

import pytest

from angler.measure import long_form
from angler.measure.long_form import LongFormError

TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
         "| frequency at DAC code 0 | at least 160 | 157.76 | MHz | ss_1v62_m40 | 157.76 | 345.1 | missed |\n")
VALUES = ("row,where,value,unit,netlist\nband_high,tt_1v80,258.91,MHz,layout\nband_high,ss_1v62_m40,157.76,MHz,layout\n"
          "band_low,tt_1v80,35.75,MHz,layout\nband_low,ss_1v62_m40,20.42,MHz,layout\n"
          "idd,tt_1v80,318.8,uA,layout\narea,the bounding box of vco,8202.6,um2,layout\nmodel_error,,,%,\n")
RECORD = {"commit": "abc1234", "dirty": False, "started": "2026-12-24 05:00 UTC", "seconds": 2700,
          "cpu_seconds": 15000, "cores": 6, "exit": 0}
REPORT = {"verdict": "OPEN", "checks": {"spec": {"items": [
    {"name": "band_high", "status": "fail", "text": "157.76 MHz (at least 160) at ss_1v62_m40"}]}}}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "report.json").write_text(json.dumps(REPORT))
    (tmp_path / "stamp.json").write_text(json.dumps(RECORD))
    return tmp_path


def write(run, corners=("tt_1v80", "ss_1v62_m40")):
    long_form.write(run / "run", run / "stamp.json", run / "doc.md", list(corners))
    return (run / "doc.md").read_text()


def test_document_from_a_run(run):
    text = write(run)
    print(text)
    assert "commit abc1234 (clean tree)" in text and "45 minutes on 6 cores" in text and "250 minutes of CPU" in text
    assert "| frequency at DAC code 0 | at least 160 | 157.76 |" in text
    assert "| band_high | fail | 157.76 MHz (at least 160) at ss_1v62_m40 |" in text
    assert "| corner | band_high (MHz) | band_low (MHz) | idd (uA) |" in text
    assert "| ss_1v62_m40 | 157.76 | 20.42 |  |" in text and "| tt_1v80 | 258.91 | 35.75 | 318.8 |" in text


def test_dirty_tree_is_named(run):
    (run / "stamp.json").write_text(json.dumps(dict(RECORD, dirty=True)))
    assert "with uncommitted changes" in write(run)


@pytest.mark.parametrize("part", ["stamp.json", "run/report.json", "run/spec/table.md", "run/spec/values.csv"])
def test_missing_part_fails_and_writes_nothing(run, part):
    (run / part).unlink()
    with pytest.raises(LongFormError, match="missing"):
        write(run)
    assert not (run / "doc.md").exists()


@pytest.mark.parametrize("part, text, message", [
    ("run/report.json", json.dumps({"verdict": "OPEN", "checks": {}}), "no spec section"),
    ("run/spec/values.csv", VALUES.replace("157.76", "many"), "unparsed value"),
    ("run/spec/values.csv", "row,place\nband_high,tt\n", "columns"),
    ("run/spec/values.csv", VALUES.replace("band_low,ss_1v62_m40,20.42,MHz,layout\n", ""), "band_low has no figure at ss_1v62_m40"),
    ("run/spec/table.md", "| Worst |\n", "header"),
])
def test_garbled_part_fails_and_writes_nothing(run, part, text, message):
    (run / part).write_text(text)
    with pytest.raises(LongFormError, match=message):
        write(run)
    assert not (run / "doc.md").exists()


def test_corner_the_run_lacks_fails(run):
    with pytest.raises(LongFormError, match="no figure at ff_1v98_85"):
        write(run, ("tt_1v80", "ss_1v62_m40", "ff_1v98_85"))


def test_corner_list_reads_limits_then_config():
    names = long_form.corner_names()
    print(names)
    assert len(names) == 25 and names[:3] == ["tt_1v62", "tt_1v80", "tt_1v98"]
    assert names[-5:] == ["ss_1v62_m40_rtemp", "ff_1v98_85_rtemp", "ff_1v62_85_rtemp", "ss_1v98_m40_rtemp",
                          "sf_1v98_m40_rtemp"]
