"""Reading by the nominal transfer curve and the one-point CTAT trim at 37 C."""

import math
from collections import namedtuple

import numpy as np

CODES = tuple(range(16))
NOMINAL_CODE = 8
TRIM_TEMPERATURE = 37.0
CHECK_TEMPERATURES = (0.0, 37.0, 70.0)
CURVE_COLUMNS = ("temp_c", "mu")
CURVE_MAX_STEP = 5.0

Curve = namedtuple("Curve", "temperature mu")


def read_curve(path):
    """Nominal curve from its CSV: comment lines, a temp_c,mu heading, then one row a point."""
    rows = []
    heading = None
    with open(path) as text:
        for number, line in enumerate(text, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = [field.strip() for field in line.split(",")]
            if heading is None:
                if tuple(fields) != CURVE_COLUMNS:
                    raise ValueError(f"{path}:{number}: expected the heading {','.join(CURVE_COLUMNS)}")
                heading = fields
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a temperature and a mu: {line!r}")
            temperature, mu = (float(field) for field in fields)
            if not (math.isfinite(temperature) and math.isfinite(mu)):
                raise ValueError(f"{path}:{number}: not finite: {line!r}")
            rows.append((temperature, mu))
    if heading is None or len(rows) < 2:
        raise ValueError(f"{path}: no curve")
    temperature, mu = (np.array(column) for column in zip(*rows))
    return check_curve(Curve(temperature, mu), path)


def check_curve(curve, source="curve"):
    curve = Curve(np.asarray(curve.temperature, dtype=float), np.asarray(curve.mu, dtype=float))
    if curve.temperature.shape != curve.mu.shape or curve.temperature.ndim != 1 or len(curve.mu) < 2:
        raise ValueError(f"{source}: temperatures and mu do not pair up")
    steps = np.diff(curve.temperature)
    if np.any(steps <= 0):
        raise ValueError(f"{source}: temperatures do not rise row by row")
    if np.any(steps > CURVE_MAX_STEP):
        raise ValueError(f"{source}: temperature steps above {CURVE_MAX_STEP} C")
    if curve.temperature[0] > min(CHECK_TEMPERATURES) or curve.temperature[-1] < max(CHECK_TEMPERATURES):
        raise ValueError(f"{source}: does not span {min(CHECK_TEMPERATURES)} to {max(CHECK_TEMPERATURES)} C")
    if np.any(np.diff(curve.mu) <= 0):
        raise ValueError(f"{source}: mu does not rise with temperature, so it has no reading")
    if curve.mu[0] <= 0 or curve.mu[-1] >= 1:
        raise ValueError(f"{source}: mu outside 0 to 1")
    return curve


def reading(curve, mu):
    """Temperature that the nominal curve gives for mu, interpolated linearly between its points."""
    if not math.isfinite(mu):
        raise ValueError(f"mu {mu} is not finite")
    # No extrapolation: a mu off the curve is a broken core or a curve that is too narrow.
    if not curve.mu[0] <= mu <= curve.mu[-1]:
        raise ValueError(
            f"mu {mu:.6f} lies outside the nominal curve ({curve.mu[0]:.6f} to {curve.mu[-1]:.6f})"
        )
    return float(np.interp(mu, curve.mu, curve.temperature))


def check_codes(mu_by_code):
    missing = sorted(set(CODES) - set(mu_by_code))
    extra = sorted(set(mu_by_code) - set(CODES))
    if missing or extra:
        raise ValueError(f"trim codes missing {missing}, unknown {extra}")


def pick_code(curve, mu_by_code):
    """Code whose reading at 37 C lies nearest 37 C.

    Of two codes equally near, the one nearer the nominal code is taken, since it leaves more reach.
    """
    check_codes(mu_by_code)
    distance = {code: abs(reading(curve, mu_by_code[code]) - TRIM_TEMPERATURE) for code in CODES}
    return min(CODES, key=lambda code: (distance[code], abs(code - NOMINAL_CODE), code))


def untrimmed_error(curve, mu_by_code):
    check_codes(mu_by_code)
    return reading(curve, mu_by_code[NOMINAL_CODE]) - TRIM_TEMPERATURE


def errors(curve, mu_by_temperature):
    """Reading minus temperature at each check temperature."""
    missing = [t for t in CHECK_TEMPERATURES if t not in mu_by_temperature]
    if missing:
        raise ValueError(f"no mu at {missing} C")
    return {t: reading(curve, mu_by_temperature[t]) - t for t in CHECK_TEMPERATURES}


def worst_error(curve, mu_by_temperature):
    return max(abs(error) for error in errors(curve, mu_by_temperature).values())


def reach_used_pct(code):
    """Share of the trim reach on the side of the chosen code: 7 steps up, 8 down."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside {CODES[0]} to {CODES[-1]}")
    if code >= NOMINAL_CODE:
        return 100.0 * (code - NOMINAL_CODE) / (CODES[-1] - NOMINAL_CODE)
    return 100.0 * (NOMINAL_CODE - code) / (NOMINAL_CODE - CODES[0])
