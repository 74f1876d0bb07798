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

The screen drives the write bitline to 0 V, so a cell is written while its
margin is positive. A boundary cell is no longer written from the
underdrive at which k1 dV + k2 dV^2 = M, the positive root

    dV(M) = 2 M / (k1 + sqrt(k1^2 + 4 k2 M))

The window runs from catch, dV(WEAK) for the weak-cell threshold, to no
overkill, dV(SPECIFIED) for the specification's margin. An added pull-up
only lowers the margin, so a boundary cell of margin M exists only where
WM0 > M, and a point without one of SPECIFIED has no window.

The shift is an assumption, and it errs high. At 1.08 V the cell-level
screen bench puts catch 10.2 and 13.4 mV and no overkill 9.8 and 17.2 mV
below the model at ss_cold and ff_hot, because the boundary cells lose
margin faster than the nominal cell.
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


@dataclass(frozen=True)
class Curve:
    wm0: float
    k1: float
    k2: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ScreenError(f"{item.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ScreenError(f"{item.name} is not finite: {value!r}")
        if self.wm0 <= 0:
            raise ScreenError(f"the nominal cell is not written at dV = 0: WM0 {self.wm0!r} V")


# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------

def margin(curve, underdrive):
    """Nominal write margin at dV, V."""
    return curve.wm0 - curve.k1 * underdrive - curve.k2 * underdrive ** 2


def boundary_margin(curve, underdrive, margin_at_zero):
    """Margin at dV of a cell whose margin is margin_at_zero at dV = 0."""
    return margin(curve, underdrive) + margin_at_zero - curve.wm0


def fit(underdrives, margins):
    """Curve from margins at underdrives, least squares on 1, dV and dV^2.

    Returns the curve and the residuals, V. Both lists are in V, and at
    least LEAST_POINTS, dV = 0 among them."""
    dv = np.asarray(underdrives, dtype=float)
    wm = np.asarray(margins, dtype=float)
    if dv.ndim != 1 or dv.shape != wm.shape:
        raise ScreenError("underdrives and margins differ in shape")
    if dv.size < LEAST_POINTS:
        raise ScreenError(f"{dv.size} written points, the fit needs {LEAST_POINTS}")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(wm))):
        raise ScreenError("non-finite underdrive or margin")
    if len(set(dv.tolist())) != dv.size:
        raise ScreenError("an underdrive is repeated")
    if not np.any(dv == 0):
        raise ScreenError("no point at dV = 0")
    design = np.column_stack([np.ones_like(dv), -dv, -dv ** 2])
    (wm0, k1, k2), *_ = np.linalg.lstsq(design, wm, rcond=None)
    curve = Curve(float(wm0), float(k1), float(k2))
    return curve, wm - np.array([margin(curve, value) for value in dv])


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def failing_underdrive(curve, margin_at_zero):
    """Smallest dV > 0 at which a cell of margin_at_zero is no longer written.

    Raises ScreenError where the curve never loses margin_at_zero, which a
    curve that bends back up before it does (k1^2 + 4 k2 M < 0) or that
    rises from dV = 0 gives."""
    if not margin_at_zero > 0:
        raise ScreenError(f"margin at dV = 0 must be positive: {margin_at_zero!r}")
    discriminant = curve.k1 ** 2 + 4 * curve.k2 * margin_at_zero
    if discriminant < 0:
        raise ScreenError(f"the curve never loses {margin_at_zero * 1e3:.0f} mV")
    denominator = curve.k1 + math.sqrt(discriminant)
    if not denominator > 0:
        raise ScreenError(f"the curve never loses {margin_at_zero * 1e3:.0f} mV")
    return 2 * margin_at_zero / denominator


def window(curve, weak=WEAK, specified=SPECIFIED):
    """(catch, no overkill) underdrives, V, or None where WM0 <= specified.

    The window is open where catch < no overkill."""
    if not 0 < weak < specified:
        raise ScreenError(f"weak-cell margin {weak!r} V is not below the specified {specified!r} V")
    if curve.wm0 <= specified:
        return None
    return failing_underdrive(curve, weak), failing_underdrive(curve, specified)


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def from_figures(figures):
    """Curve from the printed figures, each in its printed unit."""
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        raise ScreenError(f"figures missing: {', '.join(missing)}")
    values = {}
    for name, field, scale in FIGURES:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ScreenError(f"{name} is not a number: {value!r}")
        values[field] = value * scale
    return Curve(**values)


def to_figures(curve):
    return {name: getattr(curve, field) / scale for name, field, scale in FIGURES}
