"""Transfer figures of the capacitance meter."""

import re

CAL_LOW_FF = 15.0
CAL_HIGH_FF = 45.0

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogError(ValueError):
    """A simulation log that lacks or garbles a figure."""


def read_figures(text, names):
    """Return {name: float} for each name printed as 'name = number' in text."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise LogError(f"figure {name} is missing from the log")
        if not re.fullmatch(_NUMBER, found[-1]):
            raise LogError(f"figure {name} is not a number: {found[-1]!r}")
        figures[name] = float(found[-1])
    return figures


def inl_profile(caps, fractions):
    """Fractional code minus the line through the end points, in steps, sorted by capacitance."""
    if len(caps) != len(fractions) or len(caps) < 3:
        raise ValueError("INL needs at least three cells with one code each")
    pairs = sorted(zip(caps, fractions))
    (c0, k0), (c1, k1) = pairs[0], pairs[-1]
    if c1 == c0:
        raise ValueError("end cells have the same capacitance")
    slope = (k1 - k0) / (c1 - c0)
    return [(cap, code - (k0 + slope * (cap - c0))) for cap, code in pairs]


def endpoint_inl(caps, codes):
    """Largest distance, in steps, of fractional codes from the line through the end points."""
    return max(abs(deviation) for _, deviation in inl_profile(caps, codes))


def calibrated_profile(caps, codes, nominal, low=CAL_LOW_FF, high=CAL_HIGH_FF, start=None):
    """Signed error and share of the limit of each cell after a two-point calibration.

    Reading = C(low) + (code - code(low)) / gain, with the gain from the integer codes of the
    reference cells, whose nominal values are low and high. Cells of nominal start fF and above
    (low by default) are kept. Returns [(cap, reading, error_ff, share)] sorted by capacitance,
    where share is the error over the larger of 2 fF and 5% of the reading.
    """
    if not (len(caps) == len(codes) == len(nominal)):
        raise ValueError("caps, codes and nominal values differ in length")
    start = low if start is None else start
    low_index = nominal.index(low)
    high_index = nominal.index(high)
    code_span = codes[high_index] - codes[low_index]
    if code_span == 0:
        raise ValueError("reference cells read the same code, so the gain is undefined")
    gain = code_span / (caps[high_index] - caps[low_index])
    profile = []
    for cap, code, value in sorted(zip(caps, codes, nominal)):
        if value < start:
            continue
        reading = caps[low_index] + (code - codes[low_index]) / gain
        error = reading - cap
        profile.append((cap, reading, error, error / max(2.0, 0.05 * reading)))
    return profile


def calibration_errors(caps, codes, nominal, low=CAL_LOW_FF, high=CAL_HIGH_FF, start=CAL_LOW_FF):
    """Calibrated error in fF, and as a share of the larger of 2 fF and 5% of reading.

    nominal gives each cell's nominal value, which picks the reference cells and the
    cells judged (nominal of start fF and above). Returns (worst_ff, worst_ratio).
    """
    profile = calibrated_profile(caps, codes, nominal, low, high, start)
    return max(abs(row[2]) for row in profile), max(abs(row[3]) for row in profile)
