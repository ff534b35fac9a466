# VCO mismatch summary

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from angler.measure.bench import BenchError

FIGURES = ("kf_avg_mhz_per_v", "duty_min_pct", "duty_max_pct")
SPREAD_MAX = 0.05
DUTY = (45.0, 55.0)


def read_samples(folder):
    """Each sample's figures from the kfmc run folders under folder, in sample order."""
    folder = Path(folder)
    found = {}
    for log in folder.glob("*_sample_*/command.log"):
        number = int(re.search(r"_sample_(\d+)$", log.parent.name).group(1))
        found[number] = figures(log)
    if not found:
        raise BenchError(f"no sample log under {folder}")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise BenchError(f"no log for sample {', '.join(map(str, missing))} under {folder}")
    return [found[number] for number in sorted(found)]


def figures(log):
    text = log.read_text()
    values = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"{log} gives {name} {len(lines)} times, not once")
        try:
            values[name] = float(lines[0])
        except ValueError:
            raise BenchError(f"{log}: {name} = {lines[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{log}: {name} is not finite")
    return values


def summary(samples):
    """Mean, sample sigma and sigma/mean of K_F, and the least and greatest duty over the samples."""
    if len(samples) < 2:
        raise BenchError(f"{len(samples)} sample, a spread needs two or more")
    kf = np.array([sample["kf_avg_mhz_per_v"] for sample in samples])
    mean = float(np.mean(kf))
    if mean <= 0:
        raise BenchError(f"mean K_F of {mean:.3f} MHz/V; the spread is not defined")
    sigma = float(np.std(kf, ddof=1))
    return {"samples": len(samples), "kf_mean": mean, "kf_sigma": sigma, "kf_spread": sigma / mean,
            "kf_least": float(kf.min()), "kf_greatest": float(kf.max()),
            "duty_least": min(sample["duty_min_pct"] for sample in samples),
            "duty_greatest": max(sample["duty_max_pct"] for sample in samples)}


def report(result, source):
    met = {"spread": result["kf_spread"] <= SPREAD_MAX,
           "duty": DUTY[0] <= result["duty_least"] and result["duty_greatest"] <= DUTY[1]}
    lines = [f"# VCO mismatch run, {result['samples']} samples at tt", "",
             f"Written by python -m angler.measure.vco_mc from the sample logs under {source}.", "",
             "| Figure | Value | Limit |", "|---|---|---|",
             f"| K_F mean | {result['kf_mean']:.3f} MHz/V | |",
             f"| K_F sigma (n - 1) | {result['kf_sigma']:.3f} MHz/V | |",
             f"| K_F sigma/mean | {result['kf_spread']:.4f} | at most {SPREAD_MAX} "
             f"({'met' if met['spread'] else 'missed'}) |",
             f"| K_F least, greatest | {result['kf_least']:.3f}, {result['kf_greatest']:.3f} MHz/V | |",
             f"| duty least, greatest | {result['duty_least']:.2f}, {result['duty_greatest']:.2f} % | "
             f"{DUTY[0]:g} to {DUTY[1]:g} % ({'met' if met['duty'] else 'missed'}) |"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m angler.measure.vco_mc")
    parser.add_argument("folder", help="the kfmc bench folder of a signoff sim run")
    parser.add_argument("--out", required=True, help="summary file to write")
    args = parser.parse_args(argv)
    try:
        text = report(summary(read_samples(args.folder)), args.folder)
    except (BenchError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
