"""Unit currents and correction from -40 C to 85 C, and their drift."""

from wrdata import read_pairs

TEMPERATURES = (-40, -15, 10, 35, 60, 85)
RANGES = ("coarse", "fine")
BRIDGE_OHM = 2.5e3
STEPS = 255

# code 0 from the start, code 255 from CODE_EDGE, each read over the last HOLD_READ of its hold
CODE_EDGE = 1.5e-6
STOP = 3e-6
HOLD_READ = 1e-6

# A hold counts as settled when the two halves of its read window differ by
# less than this share of the nominal step, which is far below the drift of
# one temperature step (about 1.5 LSB at full scale).
NOMINAL_STEP = {"coarse": 100e-6, "fine": 25e-6}
SETTLED_LSB = 0.02


class DriftError(Exception):
    pass


# figure names

def suffix(temperature):
    """-40 C reads m40 and 85 C reads 85, so that a name is a plain identifier."""
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def names(quantity):
    """{temperature: figure name} of one printed quantity (unit_coarse_na, unit_fine_na or correction_mv)."""
    return {temperature: f"{quantity}_{suffix(temperature)}" for temperature in TEMPERATURES}


def wave_name(scale, temperature):
    return f"{scale}_{suffix(temperature)}.dat"


# waveforms

def window_mean(times, values, start, end, where):
    """Time-weighted mean over start to end, interpolating at both ends."""
    if times[0] > start or times[-1] < end:
        raise DriftError(f"{where}: the waveform does not cover {start * 1e6:g} us to {end * 1e6:g} us")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                span = times[index] - times[index - 1]
                share = (time - times[index - 1]) / span if span > 0 else 1.0
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < end]
    points.append((end, at(end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def settled_level(times, values, end, step, where):
    """Mean of the second half of the read window that ends at end, once both halves agree."""
    middle = end - HOLD_READ / 2
    early = window_mean(times, values, end - HOLD_READ, middle, where)
    late = window_mean(times, values, middle, end, where)
    if abs(late - early) > SETTLED_LSB * step:
        raise DriftError(f"{where}: not settled, the level moves {abs(late - early) * 1e6:.3g} uV "
                               f"over the {HOLD_READ * 1e6:g} us before {end * 1e6:g} us")
    return late


def levels(path, scale):
    """Settled bridge voltage at code 0 and at code 255 from one hold of each."""
    times, values = read_pairs(path, DriftError)
    step = NOMINAL_STEP[scale]
    zero = settled_level(times, values, CODE_EDGE, step, f"{path}, code 0")
    full = settled_level(times, values, STOP, step, f"{path}, code 255")
    return zero, full


def unit_current(zero, full, where):
    """Unit current from the span of 255 steps, each two units through the bridge's 2.5 kOhm."""
    unit = (full - zero) / (STEPS * 2 * BRIDGE_OHM)
    if not unit > 0:
        raise DriftError(f"{where}: code 255 sits at or below code 0 ({full * 1e3:.4g} mV "
                               f"against {zero * 1e3:.4g} mV)")
    return unit


def measure(folder):
    """Figures of the bench's waveforms in folder, in print order."""
    figures = {}
    for temperature in TEMPERATURES:
        for scale in RANGES:
            path = folder / wave_name(scale, temperature)
            zero, full = levels(path, scale)
            figures[f"unit_{scale}_na_{suffix(temperature)}"] = unit_current(zero, full, path) * 1e9
            if scale == "coarse":
                figures[f"correction_mv_{suffix(temperature)}"] = full * 1e3
    for scale in RANGES:
        figures[f"drift_{scale}_ppm_k"] = coefficient_ppm(series(figures.get, f"unit_{scale}_na"))
    return figures


# drift

def series(lookup, quantity):
    """{temperature: value} of one quantity, from a lookup of figure names that returns None when absent."""
    values = {}
    for temperature, name in names(quantity).items():
        value = lookup(name)
        if value is None:
            raise DriftError(f"no figure {name}")
        values[temperature] = value
    return values


def coefficient_ppm(values):
    """Least-squares slope over the fit's value at its centre temperature, in ppm/K.

    The fit passes through the mean of the points at the mean temperature, so the
    slope is divided by the mean value.
    """
    if len(values) < 2:
        raise DriftError("a slope needs two temperatures or more")
    centre = sum(values.keys()) / len(values)
    mean = sum(values.values()) / len(values)
    spread = sum((temperature - centre) ** 2 for temperature in values)
    if spread == 0:
        raise DriftError("every point is at the same temperature")
    if mean == 0:
        raise DriftError("the mean value is zero")
    slope = sum((temperature - centre) * (value - mean) for temperature, value in values.items()) / spread
    return slope / mean * 1e6


def change_lsb(correction_mv, lsb_uv):
    """Correction at the hottest point minus that at the coldest, in LSB of lsb_uv."""
    if not lsb_uv > 0:
        raise DriftError(f"the LSB of {lsb_uv:g} uV is not positive")
    coldest, hottest = min(correction_mv), max(correction_mv)
    return (correction_mv[hottest] - correction_mv[coldest]) * 1e3 / lsb_uv
