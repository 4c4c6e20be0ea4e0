import math

import numpy as np

from .errors import MeasureError
from .spectrum import thd, tone

BOLTZMANN = 1.380649e-23


def _span(f, low, high, what):
    f = np.asarray(f, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError(f"{what}: the frequencies must be positive and increase")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or high <= low:
        raise MeasureError(f"{what}: {low:.4g} Hz to {high:.4g} Hz lies outside the data, {f[0]:.4g} Hz to {f[-1]:.4g} Hz")
    return f


def _density(density, what):
    density = np.asarray(density, float)
    if np.any(density <= 0):
        raise MeasureError(f"{what}: a noise density is zero or negative")
    return density


def density_at(f, density, freq):
    """Noise density at freq, interpolated as a power law between the two nearest points."""
    f = _span(f, freq, freq * (1 + 1e-12), "noise density")
    density = _density(density, "noise density")
    return float(np.exp(np.interp(np.log(freq), np.log(f), np.log(density))))


def integrated(f, density, low, high):
    """RMS of the noise from low to high, the density taken as a power law between points
    (exact for white, 1/f and every slope in between, as ngspice's own total)."""
    f = _span(f, low, high, "integrated noise")
    power = _density(density, "integrated noise") ** 2
    inside = (f > low) & (f < high)
    grid = np.concatenate([[low], f[inside], [high]])
    level = np.exp(np.interp(np.log(grid), np.log(f), np.log(power)))
    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        # p = p1 (f / f1)^k over [f1, f2]
        k = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(k + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (k + 1) * ((f2 / f1) ** (k + 1) - 1)
    return math.sqrt(total)


def thermal_ratio(onoise, inoise, temp_c):
    """Noise at a node over the thermal noise of the impedance it sees, 4 k T |Z|, with |Z| =
    onoise / inoise from a noise run whose input is a current into that node. A passive
    network at one temperature gives 1; resistors that make no noise give 0."""
    if onoise <= 0 or inoise <= 0:
        raise MeasureError("thermal ratio: the densities must be positive")
    impedance = onoise / inoise
    return onoise / math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * impedance), impedance


def ladder_point(table, freq, periods=1):
    """Peak differential input and THD (dB) at lp of one transient record of the ladder."""
    t = table.scale
    vectors = []
    for name in ("in", "lp"):
        vector = table[name]
        if vector.dtype.kind == "c":
            raise MeasureError(f"{table.path}: {name} is complex, a transient record is needed")
        vectors.append(vector)
    vin, lp = vectors
    stop = t[-1]
    amplitude = abs(tone(t, vin, freq, stop - periods / freq, stop))
    if amplitude < 1e-6:
        raise MeasureError(f"{table.path}: no {freq:.4g} Hz tone in the input")
    thd_db, _ = thd(t, lp, freq, periods)
    return amplitude, thd_db


def largest_clean_input(points, limit_db, cap):
    """The largest peak input whose THD is at most limit_db, from (peak input, THD dB) points.

    If the largest point is at the cap and meets the limit, the cap. Otherwise the largest
    point that meets the limit with every larger one failing, moved up to the limit along the
    line to the next larger point in dB of input against dB of THD.
    """
    if not points:
        raise MeasureError("dynamic range: no ladder record")
    ladder = sorted(points, key=lambda point: point[0], reverse=True)
    amplitudes = [amplitude for amplitude, _ in ladder]
    if len(set(np.round(amplitudes, 9))) != len(amplitudes):
        raise MeasureError(f"dynamic range: two records at the same input, {amplitudes}")
    top, top_thd = ladder[0]
    if top_thd <= limit_db:
        if top < cap * (1 - 1e-3):
            raise MeasureError(
                f"dynamic range: the largest input, {top:.4g} V peak, meets the limit, "
                f"and the ladder must start at the cap, {cap:.4g} V peak"
            )
        return cap
    for (above, above_thd), (below, below_thd) in zip(ladder[:-1], ladder[1:]):
        if below_thd <= limit_db:
            x_below, x_above = 20 * math.log10(below), 20 * math.log10(above)
            x = x_below + (limit_db - below_thd) * (x_above - x_below) / (above_thd - below_thd)
            return 10 ** (x / 20)
    low, low_thd = ladder[-1]
    raise MeasureError(f"dynamic range: THD is {low_thd:.4g} dB even at {low:.4g} V peak, above {limit_db:.4g} dB")
