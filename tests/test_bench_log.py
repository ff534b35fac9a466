# Bench log rows

import pytest

from angler.measure.bench import BenchError, log_text, rows


def test_fixed_count():
    assert rows("tag a 1 2\nother b 3", "tag", 2) == {"a": (1.0, 2.0)}
    with pytest.raises(BenchError):
        rows("tag a 1 2 3", "tag", 2)


def test_any_count():
    found = rows("tag a 1 2 3\ntag b 4", "tag")
    print(found)
    assert found == {"a": (1.0, 2.0, 3.0), "b": (4.0,)}


@pytest.mark.parametrize("text", ["tag a", "tag a 1 x", "tag a 1 inf", "tag a 1\ntag a 2"])
def test_garbled_line_fails(text):
    with pytest.raises(BenchError):
        rows(text, "tag")


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no bench log at .*run.log"):
        log_text([str(tmp_path)])


def test_log_in_folder_reads(tmp_path):
    (tmp_path / "run.log").write_text("tag a 1\n")
    assert log_text([str(tmp_path)]) == "tag a 1\n"
