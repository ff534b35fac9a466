# VCO bench measurements

import math
from pathlib import Path

import numpy as np

from angler.measure.bench import BenchError


def read_vectors(path, count=1):
    """Time and count value arrays of an ngspice wrdata file, which pairs each vector with its time.

    ngspice can write a breakpoint's time point twice, so an exact repeat of the
    previous time is dropped. Time that falls, or columns that disagree on it, are errors.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None

    # Read the samples in file order
    times = []
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise BenchError(f"{path} line {number} does not hold {count} pairs of time and value: "
                             f"{line.strip()!r}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} holds a word that is not a number: "
                             f"{line.strip()!r}") from None
        if not all(math.isfinite(field) for field in numbers):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        time = numbers[0]
        if any(other != time for other in numbers[2::2]):
            raise BenchError(f"{path} line {number}: the vectors disagree on the time")
        if times and time == times[-1]:
            continue
        if times and time < times[-1]:
            raise BenchError(f"{path} line {number}: time falls from {times[-1]:g} to {time:g} s")
        times.append(time)
        values.append(numbers[1::2])

    if not times:
        raise BenchError(f"{path} holds no data")
    return np.array(times), [np.array(column) for column in zip(*values)]


def read_wrdata(path):
    """Time and value arrays of the one vector in an ngspice wrdata file."""
    time, (value,) = read_vectors(path, 1)
    return time, value


def waveform(time, value):
    """Time and value as float arrays, checked to be one finite trace in rising time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise BenchError(f"{time.size} time points for {value.size} values")
    if time.size < 2:
        raise BenchError("a waveform needs at least two samples")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise BenchError("the waveform holds a value that is not finite")
    if not (np.diff(time) > 0).all():
        raise BenchError("the time of the waveform does not rise strictly")
    return time, value


def rising_crossings(time, value, level):
    """Times where value crosses level upwards, interpolated between the samples around it."""
    return crossings(time, value, level, rising=True)


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one sense, interpolated between the samples around it."""
    time, value = waveform(time, value)
    if not math.isfinite(level):
        raise BenchError(f"level {level} is not finite")

    # Pair each sample off the level with the next one off it
    side = np.sign(value - level)
    off = np.flatnonzero(side)
    lower, upper = off[:-1], off[1:]
    sense = 1 if rising else -1
    edges = (side[lower] == -sense) & (side[upper] == sense)
    lower, upper = lower[edges], upper[edges]

    # Take the first sample on the level where the edge rests on it
    fraction = (level - value[lower]) / (value[upper] - value[lower])
    between = time[lower] + fraction * (time[upper] - time[lower])
    found = np.where(upper > lower + 1, time[lower + 1], between)
    return [float(crossing) for crossing in found]


def frequency_mhz(time, value, level, start, stop, least=5):
    """Mean frequency in MHz of the rising crossings of level that lie in [start, stop].

    Fewer than least crossings read 0.0, as a ring that has stopped is a result.
    """
    if least < 2:
        raise BenchError(f"a period needs at least two crossings, not {least}")
    time, value = waveform(time, value)
    if not start < stop:
        raise BenchError(f"the window from {start:g} to {stop:g} s is empty or inverted")
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"the window from {start:g} to {stop:g} s lies outside the data, "
                         f"which runs from {time[0]:g} to {time[-1]:g} s")

    # Keep the rising crossings in the window
    edges = [t for t in rising_crossings(time, value, level) if start <= t <= stop]
    if len(edges) < least:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def window_checked(time, start, stop):
    if not start < stop:
        raise BenchError(f"the window from {start:g} to {stop:g} s is empty or inverted")
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"the window from {start:g} to {stop:g} s lies outside the data, "
                         f"which runs from {time[0]:g} to {time[-1]:g} s")


def duty_pct(time, value, level, start, stop):
    """Share of time in percent that value spends above level over the whole periods in [start, stop].

    A period runs from one rising crossing to the next. With fewer than two rising
    crossings the share is taken over the whole window, so a stopped output reads
    0 or 100 %.
    """
    time, value = waveform(time, value)
    window_checked(time, start, stop)
    rises = [t for t in crossings(time, value, level, rising=True) if start <= t <= stop]
    if len(rises) >= 2:
        start, stop = rises[0], rises[-1]

    # Add up the spans between crossings whose middle lies above the level
    falls = [t for t in crossings(time, value, level, rising=False) if start < t < stop]
    points = [start, *sorted([t for t in rises if start < t < stop] + falls), stop]
    high = 0.0
    for begin, end in zip(points, points[1:]):
        if np.interp((begin + end) / 2, time, value) > level:
            high += end - begin
    return 100.0 * high / (stop - start)


def supply_ua(time, value, current, level, start, stop, periods=10):
    """Mean supply current in uA over the first periods after the first rising crossing in [start, stop].

    current is the current into the supply source's positive node, as ngspice gives
    it, so a supply that delivers current reads negative and the result is positive.
    """
    time, value = waveform(time, value)
    _, current = waveform(time, current)
    window_checked(time, start, stop)
    rises = [t for t in crossings(time, value, level, rising=True) if start <= t <= stop]
    if len(rises) < periods + 1:
        raise BenchError(f"{len(rises)} rising crossings in the window, fewer than the "
                         f"{periods + 1} that {periods} periods need")
    begin, end = rises[0], rises[periods]

    # Trapezoid over the samples between the crossings, ends interpolated
    inside = (time > begin) & (time < end)
    grid = np.concatenate([[begin], time[inside], [end]])
    samples = np.interp(grid, time, current)
    charge = float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)))
    return -charge / (end - begin) * 1e6


def settle_ns(time, value, level, origin, tolerance=0.05, periods=4):
    """Time in ns from origin to the first rising crossing after which every period is settled.

    The settled period is the mean of the last periods periods of the data. A period is
    settled within tolerance of it, and at least periods of them must follow the crossing,
    so a glitch late in the run moves the answer past the glitch. None where the output
    never settles, which includes a run whose last periods disagree among themselves.
    A crossing before origin reads 0.
    """
    time, value = waveform(time, value)
    if not time[0] <= origin <= time[-1]:
        raise BenchError(f"the origin {origin:g} s lies outside the data")
    rises = crossings(time, value, level, rising=True)
    if len(rises) < periods + 1:
        return None
    lengths = np.diff(rises)
    settled = float(np.mean(lengths[-periods:]))
    good = np.abs(lengths / settled - 1.0) <= tolerance
    if not good[-periods:].all():
        return None

    # Walk back from the end over settled periods
    first = len(lengths)
    while first > 0 and good[first - 1]:
        first -= 1
    return max(rises[first] - origin, 0.0) * 1e9


def extremes(readings):
    """Least and greatest reading with their keys, as (key, value) pairs; ties go to the first key in order."""
    if not readings:
        raise BenchError("no reading to pick from")
    for key, value in readings.items():
        if not math.isfinite(value):
            raise BenchError(f"{key} reads {value}, which is not finite")
    keys = sorted(readings)
    least = min(keys, key=lambda key: readings[key])
    greatest = max(keys, key=lambda key: readings[key])
    return (least, readings[least]), (greatest, readings[greatest])


def kf_steps(vf, freq):
    """-df/dvf in MHz/V of each step between consecutive points of a tuning sweep."""
    if len(vf) != len(freq):
        raise BenchError(f"{len(vf)} tuning voltages for {len(freq)} frequencies")
    if len(vf) < 2:
        raise BenchError("a tuning step needs at least two points")
    if not all(math.isfinite(number) for number in [*vf, *freq]):
        raise BenchError("the tuning sweep holds a value that is not finite")

    steps = []
    for (v0, f0), (v1, f1) in zip(zip(vf, freq), zip(vf[1:], freq[1:])):
        if not v1 > v0:
            raise BenchError(f"the tuning voltage does not rise from {v0:g} to {v1:g} V")
        steps.append(-(f1 - f0) / (v1 - v0))
    return steps


def kf_figures(steps_by_code):
    """Least and greatest tuning step over every code, with the code of each.

    monotonic is 0 where any step is not positive. The figures are still given,
    and the least step then fails the lower bound on its own.
    """
    if not steps_by_code:
        raise BenchError("no code with a tuning sweep")

    found = []
    for code, steps in steps_by_code.items():
        if not steps:
            raise BenchError(f"code {code} has no tuning step")
        if not all(math.isfinite(step) for step in steps):
            raise BenchError(f"code {code} has a tuning step that is not finite")
        found.extend((step, code) for step in steps)

    least = min(found, key=lambda item: item[0])
    greatest = max(found, key=lambda item: item[0])
    return {"kf_min_mhz_per_v": least[0], "kf_max_mhz_per_v": greatest[0],
            "min_code": least[1], "max_code": greatest[1],
            "monotonic": 1 if least[0] > 0 else 0}


def joint_span_meets(f_next_high_vf, f_this_low_vf, low=120.0, high=160.0):
    """Whether f(k+1) at the high vf up to f(k) at the low vf meets [low, high] MHz."""
    if not low < high:
        raise BenchError(f"the band from {low:g} to {high:g} MHz is empty")
    return f_next_high_vf <= high and f_this_low_vf >= low


def spans(readings, label):
    """Each code's (f at the low vf, f at the high vf) in MHz, checked."""
    checked = {}
    for code, pair in readings.items():
        if not isinstance(code, int):
            raise BenchError(f"{label}: code {code!r} is not a whole number")
        if len(pair) != 2:
            raise BenchError(f"{label}: code {code} needs two frequencies, not {len(pair)}")
        if not all(math.isfinite(f) and f >= 0 for f in pair):
            raise BenchError(f"{label}: code {code} reads {pair}, not two frequencies")
        checked[code] = (float(pair[0]), float(pair[1]))
    return checked


def select_pairs(short, low=120.0, high=160.0):
    """Codes to measure again in full, both codes of each pair that meets the band.

    A pair whose span meets the band brings in its far code even when that code
    alone misses the band, so that a hole below the band is measured.
    """
    short = spans(short, "short pass")
    codes = sorted(short)
    if not codes:
        raise BenchError("short pass: no code")
    missing = sorted(set(range(codes[0], codes[-1] + 1)) - set(codes))
    if missing:
        raise BenchError(f"short pass: no result for code {', '.join(map(str, missing))}")

    # Add both codes of each pair in the band
    chosen = set()
    for code in codes[:-1]:
        if joint_span_meets(short[code + 1][1], short[code][0], low, high):
            chosen.update((code, code + 1))
    return sorted(chosen)


def band_overlap(full, low=120.0, high=160.0):
    """Least overlap in MHz of adjacent codes whose joint span meets the band, and its code k.

    A stopped code reads 0.0 MHz like any other, so one inside the band overlaps
    its neighbour by a negative amount.
    """
    full = spans(full, "full pass")

    overlaps = {}
    for code, (_, f_high_vf) in sorted(full.items()):
        upper = full.get(code + 1)
        if upper is not None and joint_span_meets(upper[1], full[code][0], low, high):
            overlaps[code] = upper[0] - f_high_vf
    if not overlaps:
        raise BenchError(f"no pair of codes meets the band from {low:g} to {high:g} MHz")

    pair = min(overlaps, key=overlaps.get)
    return {"overlap_mhz": overlaps[pair], "pair": pair}
