# ---------------------------------------------------------------------------
# margins.py  -  bit-cell noise, write and retention margins from sweeps
# ---------------------------------------------------------------------------

import math

import numpy as np

RAIL_FRACTION = 0.10
MIDPOINT_FRACTION = 0.50
FORCING_FRACTION = 0.01
LOBE_FRACTION = 2e-3
GRID_POINTS = 4001
MIN_POINTS = 11


class MarginError(ValueError):
    pass


class NoFlipError(MarginError):
    """A write sweep whose cell holds to the sweep's end."""


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------

def load_sweep(path, columns):
    """Read a wrdata file with a header line and return the named columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MarginError(f"{path}: can't read ({error.strerror})") from error
    if len(lines) < 2:
        raise MarginError(f"{path}: no data")

    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MarginError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MarginError(f"{path}:{number}: not a number") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{path}: non-finite value")

    result = {}
    for name in columns:
        if name.lower() not in header:
            raise MarginError(f"{path}: no column {name}")
        result[name] = data[:, header.index(name.lower())]
    return result


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _as_curve(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < MIN_POINTS:
        raise MarginError(f"{label}: needs at least {MIN_POINTS} points")
    if not np.all(np.isfinite(array)):
        raise MarginError(f"{label}: non-finite value")
    return array


def _check_axis(axis, label):
    step = np.diff(axis)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MarginError(f"{label}: sweep axis is not strictly monotonic")


def check_start(high, low, vdd, label):
    """Raise unless the node pair starts on the rails, high side first."""
    limit = RAIL_FRACTION * vdd
    if not (high[0] >= vdd - limit and low[0] <= limit):
        raise MarginError(
            f"{label}: starts at {high[0]:.3f} V / {low[0]:.3f} V, "
            f"not within {RAIL_FRACTION:.0%} of the rails of {vdd:.3f} V")


def check_write_start(high, low, vdd, label):
    """Raise unless a write sweep starts in the state that it is to overturn.

    The node to be written low must start within RAIL_FRACTION of vdd, and
    the other below half of vdd. With the write wordline and both write
    bitlines at vdd the low node sits wherever the pull-down to pass-gate
    ratio puts it, so no rail window is set for it. A start on the saddle
    has neither node near a rail, and one on the wrong side has the high
    node low.
    """
    if not (high[0] >= (1 - RAIL_FRACTION) * vdd and low[0] < MIDPOINT_FRACTION * vdd):
        raise MarginError(
            f"{label}: starts at {high[0]:.3f} V / {low[0]:.3f} V, not with the first node "
            f"within {RAIL_FRACTION:.0%} of {vdd:.3f} V and the second below "
            f"{MIDPOINT_FRACTION:.0%} of it")


def check_forcing(forced, level, label):
    """Raise unless the forced node runs from 0 to level."""
    limit = FORCING_FRACTION * level
    if not (abs(forced[0]) <= limit and abs(forced[-1] - level) <= limit):
        raise MarginError(
            f"{label}: forced node runs from {forced[0]:.4f} V to {forced[-1]:.4f} V, "
            f"not from 0 to {level:.4f} V")


# ---------------------------------------------------------------------------
# Butterfly noise margin
# ---------------------------------------------------------------------------

def _rotated(x, y, label):
    # Rotate by 45 degrees. A transfer curve with a slope below +1 is then
    # single-valued in u, the position across the diagonal.
    u = (x - y) / math.sqrt(2.0)
    v = (x + y) / math.sqrt(2.0)
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise MarginError(f"{label}: transfer curve folds back in the rotated frame")
    return u, v


def _butterfly_gap(q_forced, qb_read, qb_forced, q_read):
    # Gap of QB(Q) over Q(QB) in the rotated frame, on a grid of u
    q_forced = _as_curve(q_forced, "Q sweep axis")
    qb_read = _as_curve(qb_read, "QB read")
    qb_forced = _as_curve(qb_forced, "QB sweep axis")
    q_read = _as_curve(q_read, "Q read")
    if q_forced.size != qb_read.size or qb_forced.size != q_read.size:
        raise MarginError("butterfly: axis and read columns differ in length")
    _check_axis(q_forced, "Q sweep")
    _check_axis(qb_forced, "QB sweep")

    u1, v1 = _rotated(q_forced, qb_read, "QB(Q)")
    u2, v2 = _rotated(q_read, qb_forced, "Q(QB)")
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not high > low:
        raise MarginError("butterfly: curves do not overlap")

    grid = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)
    span = max(np.ptp(q_forced), np.ptp(qb_forced))
    return grid, gap, span


def butterfly_lobes(q_forced, qb_read, qb_forced, q_read):
    """Side of the largest square in each butterfly lobe, in sweep order.

    The first curve is QB against forced Q, the second Q against forced QB,
    mirrored into the same (Q, QB) plane.
    """
    grid, gap, span = _butterfly_gap(q_forced, qb_read, qb_forced, q_read)

    # Lobes
    marked = np.abs(gap) > LOBE_FRACTION * span
    signs = np.sign(gap[marked])
    if signs.size == 0:
        raise MarginError("butterfly: curves coincide, no lobes")
    runs = 1 + int(np.count_nonzero(np.diff(signs)))
    if runs != 2:
        raise MarginError(f"butterfly: {runs} lobe(s), expected 2")

    first = signs[0]
    first_lobe = np.max(np.abs(gap[marked][signs == first]))
    second_lobe = np.max(np.abs(gap[marked][signs != first]))
    return first_lobe / math.sqrt(2.0), second_lobe / math.sqrt(2.0)


def butterfly_snm(q_forced, qb_read, qb_forced, q_read):
    """Static noise margin, the smaller of the two lobe squares."""
    return min(butterfly_lobes(q_forced, qb_read, qb_forced, q_read))


def signed_snm(q_forced, qb_read, qb_forced, q_read):
    """Static noise margin that turns negative once a lobe has closed.

    Each lobe is measured on its own side of the diagonal Q = QB, where
    QB(Q) lies outside Q(QB) while the lobe is open. The tails beyond the
    stable points, which at a low supply are larger than LOBE_FRACTION of
    the span, are then never taken for lobes. A closed lobe gives the least
    distance by which the curves miss each other, with a negative sign.
    """
    grid, gap, _ = _butterfly_gap(q_forced, qb_read, qb_forced, q_read)
    low_q = gap[grid < 0]
    high_q = -gap[grid > 0]
    if low_q.size == 0 or high_q.size == 0:
        raise MarginError("butterfly: curves do not reach both sides of the diagonal")
    return min(np.max(low_q), np.max(high_q)) / math.sqrt(2.0)


# ---------------------------------------------------------------------------
# Retention voltage
# ---------------------------------------------------------------------------

def retention_voltage(levels, margins):
    """Lowest supply down to which the hold margin stays positive.

    The levels are taken from the highest down. The result is interpolated
    between the last level with a positive margin and the first level
    without one, and levels below that are not looked at.
    """
    levels = np.asarray(levels, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or levels.shape != margins.shape:
        raise MarginError("retention: needs levels, each with one margin")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(margins))):
        raise MarginError("retention: non-finite level or margin")
    order = np.argsort(levels)[::-1]
    levels, margins = levels[order], margins[order]
    if not np.all(np.diff(levels) < 0):
        raise MarginError("retention: repeated level")

    if not margins[0] > 0:
        raise MarginError(
            f"retention: hold margin {margins[0]:.4g} V is not positive at the "
            f"highest level, {levels[0]:.4g} V")
    closed = np.nonzero(margins <= 0)[0]
    if closed.size == 0:
        raise MarginError(f"retention: hold margin still positive at the lowest level, {levels[-1]:.4g} V")

    index = closed[0]
    upper, lower = levels[index - 1], levels[index]
    share = margins[index - 1] / (margins[index - 1] - margins[index])
    return upper + share * (lower - upper)


# ---------------------------------------------------------------------------
# Write trip
# ---------------------------------------------------------------------------

def write_trip(bitline, low_side, high_side, vdd=None):
    """Bitline level at which the node on the falling bitline flips.

    low_side is the node written low (Q for a 0), which must start high.
    """
    bitline = _as_curve(bitline, "bitline")
    low_side = _as_curve(low_side, "written node")
    high_side = _as_curve(high_side, "opposite node")
    if not (bitline.size == low_side.size == high_side.size):
        raise MarginError("write sweep: columns differ in length")
    if not np.all(np.diff(bitline) < 0):
        raise MarginError("write sweep: bitline does not fall strictly")
    if vdd is None:
        vdd = bitline[0]

    check_write_start(low_side, high_side, vdd, "write sweep")

    gap = low_side - high_side
    flipped = np.nonzero(gap <= 0)[0]
    if flipped.size == 0:
        raise NoFlipError("write sweep: cell never flips")
    index = flipped[0]

    # The last point must hold the written state
    limit = RAIL_FRACTION * vdd
    if not (low_side[-1] <= limit and high_side[-1] >= vdd - limit):
        raise MarginError("write sweep: cell does not end in the written state")

    before, after = gap[index - 1], gap[index]
    share = before / (before - after)
    return bitline[index - 1] + share * (bitline[index] - bitline[index - 1])
