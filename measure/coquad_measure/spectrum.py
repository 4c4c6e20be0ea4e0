import numpy as np

from .errors import MeasureError

POINTS_PER_PERIOD = 64


def cubic(t, v, grid):
    """Four-point Lagrange interpolation of v(t) at grid, for a non-uniform t.

    Linear interpolation of a sine sampled every h is off by up to
    (2 pi f h)^2 / 8 of its amplitude, -66 dB at 100 points a period, which
    is too close to the THD being measured. The cubic error is about
    (2 pi f h)^4 / 43, -129 dB at the same step.
    """
    start = np.clip(np.searchsorted(t, grid) - 2, 0, len(t) - 4)
    x = t[start[:, None] + np.arange(4)]
    y = v[start[:, None] + np.arange(4)]
    result = np.zeros(len(grid))
    for j in range(4):
        basis = np.ones(len(grid))
        for k in range(4):
            if k != j:
                basis *= (grid - x[:, k]) / (x[:, j] - x[:, k])
        result += basis * y[:, j]
    return result


def thd(t, v, freq, periods=2, harmonics=10):
    """THD in dB of the last whole periods of v(t), and the harmonic amplitudes.

    amplitudes[0] is the fundamental, amplitudes[k - 1] harmonic k.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if freq <= 0 or periods < 1:
        raise MeasureError(f"thd: {periods} periods of {freq:.4g} Hz is not a measurement")
    span = periods / freq
    start = t[-1] - span
    if start < t[0] - 1e-9 * span or len(t) < 4:
        raise MeasureError(
            f"thd: the record lasts {t[-1] - t[0]:.4g} s, {periods} periods of "
            f"{freq:.4g} Hz need {span:.4g} s"
        )

    # coherent grid: each harmonic falls on a bin, index periods * k
    points = periods * harmonics * POINTS_PER_PERIOD
    grid = start + np.arange(points) * (span / points)
    spectrum = np.fft.rfft(cubic(t, v, grid)) * 2 / points
    amplitudes = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])

    fundamental = amplitudes[0]
    if fundamental < 1e-9 or fundamental <= amplitudes[1:].max():
        raise MeasureError(
            f"thd: no fundamental at {freq:.4g} Hz ({fundamental:.3g} V, largest "
            f"harmonic {amplitudes[1:].max():.3g} V)"
        )
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental
    return 20 * np.log10(distortion), amplitudes


def tone(t, v, freq, start, stop, points=8192):
    """Complex amplitude of the freq component of v(t) over [start, stop].

    The window must hold a whole number of periods, so that every other tone
    of the bench that is also whole there falls on another bin.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if freq <= 0 or stop <= start:
        raise MeasureError(f"tone: {freq:.4g} Hz from {start:.4g} s to {stop:.4g} s is not a measurement")
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1) or round(periods) < 1:
        raise MeasureError(f"tone: the window holds {periods:.6g} periods of {freq:.4g} Hz, not a whole number")
    if start < t[0] or stop > t[-1] or len(t) < 4:
        raise MeasureError(
            f"tone: the window {start:.4g} s to {stop:.4g} s lies outside the record ({t[0]:.4g} s to {t[-1]:.4g} s)"
        )
    grid = start + np.arange(points) * ((stop - start) / points)
    return 2 / points * np.sum(cubic(t, v, grid) * np.exp(-2j * np.pi * freq * (grid - start)))
