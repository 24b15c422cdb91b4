"""Square spiral inductance."""

import math

import numpy as np

MU0 = 4e-7 * np.pi  # H/m

# modified Wheeler and current-sheet coefficients for square spirals, from "Simple Accurate
# Expressions for Planar Spiral Inductances" (IEEE Journal of Solid-State Circuits, October
# 1999) as summarised in the worksheet "Inductance Calculation of Different Shapes", section
# "Square inductor (a) Calculation"
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75
SHEET_C1 = 1.27
SHEET_C2 = 2.07
SHEET_C3 = 0.18
SHEET_C4 = 0.13

# fit ranges of the expressions, stated at the head of the same worksheet
DOUT_MIN_UM = 100.0
DOUT_MAX_UM = 480.0
WIDTH_MIN_UM = 2.0
WIDTH_MAX_PER_DOUT = 0.3
SPACING_MIN_UM = 2.0
SPACING_MAX_PER_WIDTH = 3.0
DIN_MIN_PER_DOUT = 0.1
DIN_MAX_PER_DOUT = 0.9
L_MIN_NH = 0.5
L_MAX_NH = 100.0

# sheet resistance of the same worksheet's section "Approximate Resistance"
WORKSHEET_SHEET_OHM = 0.010

# agreement asked of the two expressions
AGREEMENT_PCT = 3.0

SHAPES = ("square",)
NOT_BUILT = ("hexagonal", "octagonal", "circular")


class CoilError(ValueError):
    """A spiral that the expressions cannot describe."""


def half_turns(n):
    """Half-turn count that sets the inner diameter: floor(2 (n - 0.25)) - 1."""
    return np.floor(2.0 * (np.asarray(n, dtype=float) - 0.25)) - 1.0


def inner_diameter(d_out, n, w, s):
    """Inner diameter in the unit of d_out, w and s, by the half-turn count of the worksheet
    "Inductance Calculation of Different Shapes" (its d_in definition)."""
    return d_out - 2.0 * w - half_turns(n) * (w + s)


def average_diameter(d_out, n, w, s):
    return 0.5 * (d_out + inner_diameter(d_out, n, w, s))


def fill_ratio(d_out, n, w, s):
    """rho = (d_out - d_in) / (d_out + d_in)."""
    d_in = inner_diameter(d_out, n, w, s)
    return (d_out - d_in) / (d_out + d_in)


def wheeler_nh(d_out_um, n, w_um, s_um):
    """Modified Wheeler inductance in nH: K1 mu0 n^2 d_avg / (1 + K2 rho)."""
    d_avg = average_diameter(d_out_um, n, w_um, s_um) * 1e-6
    rho = fill_ratio(d_out_um, n, w_um, s_um)
    henry = WHEELER_K1 * MU0 * np.square(n) * d_avg / (1.0 + WHEELER_K2 * rho)
    return henry * 1e9


def current_sheet_nh(d_out_um, n, w_um, s_um):
    """Current-sheet inductance in nH: mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)."""
    d_avg = average_diameter(d_out_um, n, w_um, s_um) * 1e-6
    rho = fill_ratio(d_out_um, n, w_um, s_um)
    bracket = np.log(SHEET_C2 / rho) + SHEET_C3 * rho + SHEET_C4 * np.square(rho)
    henry = MU0 * np.square(n) * d_avg * SHEET_C1 / 2.0 * bracket
    return henry * 1e9


def trace_resistance_ohm(d_out_um, n, w_um, s_um, sheet_ohm=WORKSHEET_SHEET_OHM):
    """Worksheet's crude trace resistance: pi d_avg / w squares of the sheet resistance.

    The worksheet counts one circle of the average diameter, not n turns of a square (its own
    example gives 0.921 ohm that way), so use it to rank coils, never as the tank's loss."""
    d_avg = average_diameter(d_out_um, n, w_um, s_um)
    return d_avg * np.pi * sheet_ohm / w_um


def agreement_pct(wheeler, sheet):
    """Difference of the two expressions against their mean, in percent."""
    return 100.0 * abs(wheeler - sheet) / (0.5 * (wheeler + sheet))


def parse_value(name, text, unit):
    """A finite positive number from the command line, or a CoilError that names it."""
    if text is None or str(text).strip() == "":
        raise CoilError(f"{name} is missing (give it in {unit})")
    try:
        value = float(text)
    except ValueError as err:
        raise CoilError(f"{name} = {text!r} is not a number") from err
    if not math.isfinite(value) or value <= 0:
        raise CoilError(f"{name} = {text} must be a finite positive number ({unit})")
    return value


def check_shape(shape):
    """The shape's name, lower case, if its expressions are built here."""
    if shape is None or str(shape).strip() == "":
        raise CoilError(f"the shape is missing (built: {', '.join(SHAPES)})")
    name = str(shape).strip().lower()
    if name in NOT_BUILT:
        raise CoilError(f"{name} spirals are not built; the package holds the "
                        f"expressions for {', '.join(SHAPES)} spirals only")
    if name not in SHAPES:
        raise CoilError(f"unknown shape {shape!r}; only {', '.join(SHAPES)} is built")
    return name


def check_geometry(d_out, n, w, s):
    """Refuse what the expressions cannot hold; return warnings for the softer fit ranges."""
    if not DOUT_MIN_UM <= d_out <= DOUT_MAX_UM:
        raise CoilError(f"d_out = {d_out:g} um lies outside the expressions' "
                        f"{DOUT_MIN_UM:g}-{DOUT_MAX_UM:g} um")
    if half_turns(n) < 0:
        raise CoilError(f"n = {n:g} turns gives a negative half-turn count; use at least 0.75")
    d_in = float(inner_diameter(d_out, n, w, s))
    if d_in <= 0:
        raise CoilError(f"d_out = {d_out:g} um, n = {n:g}, w = {w:g} um and s = {s:g} um "
                        f"leave an inner diameter of {d_in:.4g} um; it must be positive")

    # compare with the fit ranges
    warnings = []
    w_max = WIDTH_MAX_PER_DOUT * d_out
    if not WIDTH_MIN_UM <= w <= w_max:
        warnings.append(f"w = {w:g} um lies outside the fit's {WIDTH_MIN_UM:g} to "
                        f"{w_max:.4g} um (0.3 d_out)")
    s_max = SPACING_MAX_PER_WIDTH * w
    if not SPACING_MIN_UM <= s <= s_max:
        warnings.append(f"s = {s:g} um lies outside the fit's {SPACING_MIN_UM:g} to "
                        f"{s_max:.4g} um (3 w)")
    d_in_min = DIN_MIN_PER_DOUT * d_out
    d_in_max = DIN_MAX_PER_DOUT * d_out
    if not d_in_min <= d_in <= d_in_max:
        warnings.append(f"d_in = {d_in:.4g} um lies outside the fit's {d_in_min:.4g} to "
                        f"{d_in_max:.4g} um (0.1 to 0.9 d_out)")
    inductance = float(wheeler_nh(d_out, n, w, s))
    if not L_MIN_NH <= inductance <= L_MAX_NH:
        warnings.append(f"L = {inductance:.4g} nH lies outside the fit's {L_MIN_NH:g} to "
                        f"{L_MAX_NH:g} nH")
    return warnings
