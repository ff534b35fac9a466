# VCO mismatch summary

import pytest

from angler.measure import vco_mc
from angler.measure.bench import BenchError


def write_samples(root, values):
    """Sample logs as the kfmc bench writes them, one folder a sample."""
    for number, (kf, low, high) in enumerate(values, start=1):
        folder = root / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"kfmc: nominal 140 MHz code 40\nkf_avg_mhz_per_v = {kf}\nduty_min_pct = {low}\n"
            f"duty_max_pct = {high}\ncode_140mhz = 40\n")
    return root


def test_spread_by_hand(tmp_path):
    # 10, 12 and 14 MHz/V: mean 12, sigma with n - 1 of 2, spread 1/6
    print("summing three samples")
    result = vco_mc.summary(vco_mc.read_samples(write_samples(tmp_path, [(10, 49, 51), (12, 48, 50), (14, 50, 52)])))
    assert result["kf_mean"] == pytest.approx(12.0)
    assert result["kf_sigma"] == pytest.approx(2.0)
    assert result["kf_spread"] == pytest.approx(1 / 6)
    assert (result["duty_least"], result["duty_greatest"]) == (48, 52)


@pytest.mark.parametrize("values", [[(12, 44.9, 50), (12, 49, 55.1)], [(12, 49, 55.1), (12, 44.9, 50)]])
def test_duty_extremes_in_both_orders(tmp_path, values):
    result = vco_mc.summary(vco_mc.read_samples(write_samples(tmp_path, values)))
    assert (result["duty_least"], result["duty_greatest"]) == (44.9, 55.1)
    assert "45 to 55 % (missed)" in vco_mc.report(result, tmp_path)


def test_spread_just_past_limit(tmp_path):
    # sigma 0.7071 * 2 * 0.0355 over a mean of 1: 0.0502
    result = vco_mc.summary(vco_mc.read_samples(write_samples(tmp_path, [(1.0355, 50, 50), (0.9645, 50, 50)])))
    assert result["kf_spread"] == pytest.approx(0.0502, abs=1e-4)
    assert "at most 0.05 (missed)" in vco_mc.report(result, tmp_path)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [(10, 49, 51), (12, 48, 50), (14, 50, 52)])
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(BenchError):
        vco_mc.read_samples(tmp_path)


@pytest.mark.parametrize("text", ["kf_avg_mhz_per_v = x\nduty_min_pct = 49\nduty_max_pct = 51\n",
                                  "duty_min_pct = 49\nduty_max_pct = 51\n",
                                  "kf_avg_mhz_per_v = 1\nkf_avg_mhz_per_v = 2\nduty_min_pct = 49\nduty_max_pct = 51\n",
                                  "kf_avg_mhz_per_v = nan\nduty_min_pct = 49\nduty_max_pct = 51\n"])
def test_garbled_log_fails(tmp_path, text):
    write_samples(tmp_path, [(10, 49, 51), (12, 48, 50)])
    (tmp_path / "tt_sample_1" / "command.log").write_text(text)
    with pytest.raises(BenchError):
        vco_mc.read_samples(tmp_path)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(BenchError):
        vco_mc.read_samples(tmp_path)
    with pytest.raises(BenchError):
        vco_mc.summary(vco_mc.read_samples(write_samples(tmp_path, [(10, 49, 51)])))


def test_command_writes_summary(tmp_path):
    write_samples(tmp_path / "runs", [(10, 49, 51), (12, 48, 50)])
    assert vco_mc.main([str(tmp_path / "runs"), "--out", str(tmp_path / "summary.md")]) == 0
    assert "2 samples" in (tmp_path / "summary.md").read_text()
    assert vco_mc.main([str(tmp_path / "none"), "--out", str(tmp_path / "other.md")]) == 1
