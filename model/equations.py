# ---------------------------------------------------------------------------
# equations.py  -  read access time and read-1 margin
# ---------------------------------------------------------------------------
"""The model's equations, in SI units.

    t_access = t_wl + C_rbl (V_pre - V_trip) / (I_read - I_leak15) + t_out

A read of 1 fails when the droop of the floating read bitline over the CLK
high time reaches the sense margin less three sigma of the trip:

    (I_leak15 + I_hold) t_high / C_rbl >= V_pre - V_trip - 3 sigma(V_trip)

I_hold is the leakage of the selected cell itself, which holds 1 with its
read wordline high, so the droop counts all 16 cells of the column. The
sense keeper is left out of the droop, which makes the criterion a bound.
The leakage of the unselected cells in fact aids a read of 0, so taking it
from the read current errs slow, by 0.02 % at ff_hot.
"""

import math
import re
from dataclasses import dataclass, fields

LONGEST_HIGH = 50e-9
ACCESS_LIMIT = 5.0e-9
SIGMAS = 3.0


class ModelError(ValueError):
    """Inputs that the equations cannot use."""


# figure name, field, scale from the printed unit to SI
FIGURES = [
    ("t_wl_ns",         "t_wl",         1e-9),
    ("c_rbl_ff",        "c_rbl",        1e-15),
    ("v_pre_mv",        "v_pre",        1e-3),
    ("v_trip_mv",       "v_trip",       1e-3),
    ("v_trip_sigma_mv", "v_trip_sigma", 1e-3),
    ("read_current_ua", "i_read",       1e-6),
    ("leak15_na",       "i_leak15",     1e-9),
    ("leak_hold_na",    "i_hold",       1e-9),
    ("t_out_ns",        "t_out",        1e-9),
]


@dataclass(frozen=True)
class Parameters:
    t_wl: float
    c_rbl: float
    v_pre: float
    v_trip: float
    v_trip_sigma: float
    i_read: float
    i_leak15: float
    i_hold: float
    t_out: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{item.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ModelError(f"{item.name} is not finite: {value!r}")
        for name in ("t_wl", "c_rbl", "v_pre", "v_trip", "i_read", "t_out"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive: {getattr(self, name)!r}")
        for name in ("v_trip_sigma", "i_leak15", "i_hold"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative: {getattr(self, name)!r}")
        if self.v_trip >= self.v_pre:
            raise ModelError(f"trip {self.v_trip!r} V is not below the precharge {self.v_pre!r} V")
        if self.i_read <= self.i_leak15:
            raise ModelError("leakage of the unselected cells reaches the read current")


# ---------------------------------------------------------------------------
# Access
# ---------------------------------------------------------------------------

def bitline_time(p):
    return p.c_rbl * (p.v_pre - p.v_trip) / (p.i_read - p.i_leak15)


def access_terms(p):
    """(wordline, bitline, output) terms of the access time, s."""
    return p.t_wl, bitline_time(p), p.t_out


def access_time(p):
    return sum(access_terms(p))


def error_pct(model, simulated):
    if not (isinstance(simulated, (int, float)) and math.isfinite(simulated) and simulated > 0):
        raise ModelError(f"simulated access must be a positive number: {simulated!r}")
    if not (isinstance(model, (int, float)) and math.isfinite(model)):
        raise ModelError(f"model access must be a number: {model!r}")
    return 100.0 * abs(model - simulated) / simulated


# ---------------------------------------------------------------------------
# Read of 1 under leakage
# ---------------------------------------------------------------------------

def droop(p, t_high=LONGEST_HIGH):
    """Fall of the floating read bitline over t_high, V."""
    return (p.i_leak15 + p.i_hold) * t_high / p.c_rbl


def sense_margin(p):
    return p.v_pre - p.v_trip - SIGMAS * p.v_trip_sigma


def read_one_holds(p, t_high=LONGEST_HIGH):
    return droop(p, t_high) < sense_margin(p)


def passes(p, access_limit=ACCESS_LIMIT, t_high=LONGEST_HIGH):
    return access_time(p) <= access_limit and read_one_holds(p, t_high)


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """name = number lines; comment lines start with #, any other line is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ModelError(f"line {number} is not a figure: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ModelError(f"line {number}: {match.group(2)!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"line {number}: {match.group(2)!r} is not finite")
        figures[match.group(1)] = value
    return figures


def from_figures(figures):
    """Parameters from the printed figures, each in its printed unit."""
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"figures missing: {', '.join(missing)}")
    values = {}
    for name, field, scale in FIGURES:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{name} is not a number: {value!r}")
        values[field] = value * scale
    return Parameters(**values)


def to_figures(p):
    return {name: getattr(p, field) / scale for name, field, scale in FIGURES}
