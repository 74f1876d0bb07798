# ---------------------------------------------------------------------------
# screen.py  -  write margin against the write-wordline underdrive
# ---------------------------------------------------------------------------
"""The screen model's equations, in volts.

The write wordline is driven to VWL = VDD - dV. The write margin of the
nominal cell falls with the underdrive as

    WM(dV) = WM0 - k1 dV - k2 dV^2

fitted by least squares to the nominal cell's write trips at each point of
supply, temperature and process.

A boundary cell has margin M at dV = 0. Its margin is taken to follow the
nominal curve shifted by M - WM0, so it loses exactly what the nominal cell
loses at every underdrive:

    WM_M(dV) = WM(dV) + M - WM0 = M - k1 dV - k2 dV^2

With the write bitline held at 0 V by an ideal source, a cell is written
while its margin is positive. A boundary cell is then no longer written
from the underdrive at which k1 dV + k2 dV^2 = M, the positive root

    dV(M) = 2 M / (k1 + sqrt(k1^2 + 4 k2 M))

This is the cell's own window. It runs from catch, dV(WEAK) for the
weak-cell threshold, to no overkill, dV(SPECIFIED) for the specification's
margin. An added pull-up only lowers the margin, so a boundary cell of
margin M exists only where WM0 > M, and a point without one of SPECIFIED
has no window.

In the macro the column's write driver pulls WBL low through two series
NMOS, and the current that the cell drives through its pass gate holds WBL
above 0 V. The level of WBL is measured with the cell's Q held at a fixed
fraction of VDD and fitted like the margin

    VB(dV) = VB0 - g1 dV - g2 dV^2

A cell is written while its write trip lies above the bitline level, so a
boundary cell of margin M is written through the driver while

    M - WM0 + WM(dV) > VB(dV),  that is
    (M - VB0) - (k1 - g1) dV - (k2 - g2) dV^2 > 0

This is the ideal case with M replaced by M - VB0 and each coefficient by
its difference, and its falling root is the macro's edge. Where VB0 > M
the cell needs the wordline above VDD, and the edge is negative.

The model rests on three assumptions:
  - The boundary cell's trip follows the nominal curve shifted by M - WM0.
  - Q stands at the same fraction of VDD just before every boundary cell
    flips, so the pass gate drives the same current into the driver at a
    given wordline level.
  - Below dV = 0 the margin follows the quadratic fitted at dV >= 0.

The shift errs high, because the boundary cells lose margin faster than
the nominal cell. At 1.08 V the cell-level screen bench puts the cell's own
catch 10.2 and 13.4 mV and no overkill 9.8 and 17.2 mV below the model at
ss_cold and ff_hot, and through the driver 9.1 and 6.4 mV and 11.0 and
13.8 mV below it. Q stood at 0.64 to 0.75 VDD before those flips, and WBL
there was within 2.4 mV of VB. The extrapolated margin lay within 1.1 mV
of the trips down to dV = -50 mV and within 3 mV at -100 mV at 1.08 V
(tt, ss_cold, ff_hot). At 1.4 V and 125 C (tt, ss, ff) it lay up to 4, 10
and 18 mV above them at -50, -100 and -150 mV, so a negative catch there
is too high by about that error over k1 - g1.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

WEAK = 0.100
SPECIFIED = 0.200
LEAST_POINTS = 4


class ScreenError(ValueError):
    """Inputs that the screen equations cannot use."""


# figure name, field, scale from the printed unit to SI
FIGURES = [
    ("wm0_mv",  "wm0", 1e-3),
    ("k1",      "k1",  1.0),
    ("k2_per_v", "k2", 1.0),
]
BITLINE_FIGURES = [
    ("vb0_mv",   "vb0", 1e-3),
    ("g1",       "g1",  1.0),
    ("g2_per_v", "g2",  1.0),
]


def checked_numbers(record):
    for item in fields(record):
        value = getattr(record, item.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ScreenError(f"{item.name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ScreenError(f"{item.name} is not finite: {value!r}")


@dataclass(frozen=True)
class Curve:
    wm0: float
    k1: float
    k2: float

    def __post_init__(self):
        checked_numbers(self)
        if self.wm0 <= 0:
            raise ScreenError(f"the nominal cell is not written at dV = 0: WM0 {self.wm0!r} V")


@dataclass(frozen=True)
class Bitline:
    vb0: float
    g1: float
    g2: float

    def __post_init__(self):
        checked_numbers(self)


# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------

def margin(curve, underdrive):
    """Nominal write margin at dV, V."""
    return curve.wm0 - curve.k1 * underdrive - curve.k2 * underdrive ** 2


def boundary_margin(curve, underdrive, margin_at_zero):
    """Margin at dV of a cell whose margin is margin_at_zero at dV = 0."""
    return margin(curve, underdrive) + margin_at_zero - curve.wm0


def quadratic(underdrives, values, label):
    """(c0, c1, c2) of c0 - c1 dV - c2 dV^2 fitted by least squares, and the residuals."""
    dv = np.asarray(underdrives, dtype=float)
    level = np.asarray(values, dtype=float)
    if dv.ndim != 1 or dv.shape != level.shape:
        raise ScreenError(f"underdrives and {label} differ in shape")
    if dv.size < LEAST_POINTS:
        raise ScreenError(f"{dv.size} {label}, the fit needs {LEAST_POINTS}")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(level))):
        raise ScreenError(f"non-finite underdrive or {label}")
    if len(set(dv.tolist())) != dv.size:
        raise ScreenError("an underdrive is repeated")
    design = np.column_stack([np.ones_like(dv), -dv, -dv ** 2])
    coefficients, *_ = np.linalg.lstsq(design, level, rcond=None)
    return [float(value) for value in coefficients], level - design @ coefficients


def fit(underdrives, margins):
    """Curve from margins at underdrives, least squares on 1, dV and dV^2.

    Returns the curve and the residuals, V. Both lists are in V, and at
    least LEAST_POINTS, dV = 0 among them."""
    if not np.any(np.asarray(underdrives, dtype=float) == 0):
        raise ScreenError("no point at dV = 0")
    coefficients, residuals = quadratic(underdrives, margins, "written points")
    return Curve(*coefficients), residuals


def fit_bitline(underdrives, levels):
    """Bitline from the driven WBL levels at underdrives, and the residuals, V.

    The underdrives must lie on both sides of dV = 0, so that VB0 is
    interpolated."""
    coefficients, residuals = quadratic(underdrives, levels, "bitline levels")
    if not min(underdrives) < 0 < max(underdrives):
        raise ScreenError("the bitline levels do not span dV = 0")
    return Bitline(*coefficients), residuals


def bitline_level(bitline, underdrive):
    """Level of WBL through the write driver at dV, V."""
    return bitline.vb0 - bitline.g1 * underdrive - bitline.g2 * underdrive ** 2


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def crossing(level, slope, bend, margin_at_zero):
    """The dV at which level - slope dV - bend dV^2 falls through zero.

    This falling root is unique, and it is the root nearest dV = 0 on the
    side that the sign of level gives."""
    discriminant = slope ** 2 + 4 * bend * level
    if discriminant < 0:
        raise ScreenError(f"the curve never loses {margin_at_zero * 1e3:.0f} mV")
    denominator = slope + math.sqrt(discriminant)
    if not denominator > 0:
        raise ScreenError(f"the curve never loses {margin_at_zero * 1e3:.0f} mV")
    return 2 * level / denominator


def checked_margin(weak, specified):
    if not 0 < weak < specified:
        raise ScreenError(f"weak-cell margin {weak!r} V is not below the specified {specified!r} V")


def failing_underdrive(curve, margin_at_zero):
    """Smallest dV > 0 at which a cell of margin_at_zero is no longer written
    from an ideal bitline at 0 V.

    Raises ScreenError where the curve never loses margin_at_zero, which a
    curve that bends back up before it does (k1^2 + 4 k2 M < 0) or that
    rises from dV = 0 gives."""
    if not margin_at_zero > 0:
        raise ScreenError(f"margin at dV = 0 must be positive: {margin_at_zero!r}")
    return crossing(margin_at_zero, curve.k1, curve.k2, margin_at_zero)


def driver_failing_underdrive(curve, bitline, margin_at_zero):
    """The dV from which a cell of margin_at_zero is no longer written through
    the write driver, negative where the driver needs the wordline above VDD."""
    if not margin_at_zero > 0:
        raise ScreenError(f"margin at dV = 0 must be positive: {margin_at_zero!r}")
    return crossing(margin_at_zero - bitline.vb0, curve.k1 - bitline.g1,
                    curve.k2 - bitline.g2, margin_at_zero)


def window(curve, weak=WEAK, specified=SPECIFIED):
    """(catch, no overkill) underdrives of the cell's own window, V, or None
    where WM0 <= specified.

    The window is open where catch < no overkill."""
    checked_margin(weak, specified)
    if curve.wm0 <= specified:
        return None
    return failing_underdrive(curve, weak), failing_underdrive(curve, specified)


def driver_window(curve, bitline, weak=WEAK, specified=SPECIFIED):
    """(catch, no overkill) underdrives through the write driver, V, or None
    where WM0 <= specified."""
    checked_margin(weak, specified)
    if curve.wm0 <= specified:
        return None
    return (driver_failing_underdrive(curve, bitline, weak),
            driver_failing_underdrive(curve, bitline, specified))


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def read_figures(figures, names, record):
    missing = [name for name, _, _ in names if name not in figures]
    if missing:
        raise ScreenError(f"figures missing: {', '.join(missing)}")
    values = {}
    for name, field, scale in names:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ScreenError(f"{name} is not a number: {value!r}")
        values[field] = value * scale
    return record(**values)


def from_figures(figures):
    """Curve from the printed figures, each in its printed unit."""
    return read_figures(figures, FIGURES, Curve)


def bitline_from_figures(figures):
    """Driven bitline from the printed figures, each in its printed unit."""
    return read_figures(figures, BITLINE_FIGURES, Bitline)


def to_figures(curve):
    return {name: getattr(curve, field) / scale for name, field, scale in FIGURES}


def bitline_to_figures(bitline):
    return {name: getattr(bitline, field) / scale for name, field, scale in BITLINE_FIGURES}
