# ---------------------------------------------------------------------------
# waves.py  -  readback comparison and timing from transient data
# ---------------------------------------------------------------------------

import re

import numpy as np

LOW_BAND = 0.1
HIGH_BAND = 0.9


class WaveError(Exception):
    """Raised for data that cannot give a trustworthy figure."""


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def load_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one time axis.

    wrdata writes a time column before each vector. Every time column must
    be the same, the axis must rise, and every entry must be a number.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, "
                            f"expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")

    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveError(f"{path}: time columns differ")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not rise")

    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


# ---------------------------------------------------------------------------
# Basic measures
# ---------------------------------------------------------------------------

def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"sample time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, values))


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g}..{stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside],
                        [value_at(time, values, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def lowest(time, values, start, stop):
    """Lowest level over [start, stop], the window's ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g}..{stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return float(min(np.min(values[inside], initial=np.inf), *ends))


def level_time(t0, t1, v0, v1, level):
    """Time at which the line from (t0, v0) to (t1, v1) passes level (arrays too)."""
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, values, level, rising, start, stop=None):
    """First time after start (and before stop) that values cross level."""
    stop = time[-1] if stop is None else stop
    above = values > level
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] > stop:
            continue
        if rising and not above[index - 1] and above[index]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        edge = "rise" if rising else "fall"
        raise WaveError(f"no {edge} through {level:.3g} between {start:.4g} and {stop:.4g} s")
    return float(level_time(time[index - 1], time[index], values[index - 1], values[index],
                            level))


def edges(time, values, level, rising):
    """Every time that values cross level in one direction, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return level_time(time[index], time[index + 1], values[index], values[index + 1], level)


def settle_time(time, values, start, stop, final, vdd):
    """Time at which values enter their final band for good.

    The band is within 10 % of VDD of the final level. Returns start when the
    values were already inside over the whole window.
    """
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise WaveError("empty settling window")
    t = time[window]
    v = values[window]
    outside = np.abs(v - final) > LOW_BAND * vdd
    if outside[-1]:
        raise WaveError(f"not settled to {final:.3g} V by {stop:.4g} s")
    if not np.any(outside):
        return float(start)
    last = np.nonzero(outside)[0][-1]
    edge = final - LOW_BAND * vdd if v[last] < final else final + LOW_BAND * vdd
    return float(level_time(t[last], t[last + 1], v[last], v[last + 1], edge))


# ---------------------------------------------------------------------------
# Readback
# ---------------------------------------------------------------------------

def logic_level(value, vdd):
    """1 above 90 % of VDD, 0 below 10 %, None between."""
    if value >= HIGH_BAND * vdd:
        return 1
    if value <= LOW_BAND * vdd:
        return 0
    return None


def compare_reads(waves, reads, vdd, bits=16):
    """Count the Q bits that match each expected word at its sample time.

    reads holds (cycle, expected word, sample time in ns). A bit between the
    10 % and 90 % levels counts as wrong. Returns (right, misses).
    """
    if not reads:
        raise WaveError("no reads to compare")
    right, misses = 0, []
    for cycle, word, sample_ns in reads:
        for bit in range(bits):
            level = logic_level(value_at(waves["time"], waves[f"q{bit}"], sample_ns * 1e-9), vdd)
            expected = (word >> bit) & 1
            if level == expected:
                right += 1
            else:
                misses.append((cycle, bit, expected, level))
    return right, misses


def undefined_outputs(waves, when_ns, vdd, bits=16):
    """The Q bits sitting between 10 % and 90 % of VDD at when_ns."""
    return [bit for bit in range(bits)
            if logic_level(value_at(waves["time"], waves[f"q{bit}"], when_ns * 1e-9), vdd) is None]


# ---------------------------------------------------------------------------
# Run cost
# ---------------------------------------------------------------------------

def run_cost(log_text):
    """CPU seconds and time points from ngspice's rusage lines."""
    seconds = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text, re.M)
    points = re.search(r"^Transient timepoints = ([0-9]+)", log_text, re.M)
    if not seconds or not points:
        raise WaveError("run log has no rusage figures")
    return float(seconds.group(1)), int(points.group(1))
