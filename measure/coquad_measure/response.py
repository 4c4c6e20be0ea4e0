from typing import NamedTuple, Optional

import numpy as np

from .errors import MeasureError

BAND = 5.0
MIN_POINTS = 8


class Biquad(NamedTuple):
    f0: float
    q: float
    lp_gain: float
    bp_gain: float
    hp_gain: Optional[float]


def _fit_band(f, responses, f_center):
    band = (f >= f_center / BAND) & (f <= f_center * BAND)
    if np.count_nonzero(band) < MIN_POINTS:
        raise MeasureError(
            f"biquad fit: {np.count_nonzero(band)} points between {f_center / BAND:.4g} Hz "
            f"and {f_center * BAND:.4g} Hz, at least {MIN_POINTS} are needed"
        )
    x = (f[band] / f_center) ** 2
    powers = [(np.abs(h[band]) ** 2, order) for h, order in responses]

    # |H|^2 |D|^2 = g x^order with |D|^2 = x^2 + p x + r, p = a1^2 - 2 a0 and
    # r = a0^2, linear in p, r and one g per response. Each row is divided by
    # g x^order of the previous pass, which makes its residual the relative
    # error of |H|^2, so the passes only settle the g of each response.
    scale = np.ones(len(powers))
    for _ in range(20):
        rows = []
        rhs = []
        for index, (power, order) in enumerate(powers):
            row = np.zeros((len(x), 2 + len(powers)))
            row[:, 0] = power * x
            row[:, 1] = power
            row[:, 2 + index] = -(x**order)
            weight = 1.0 / (scale[index] * x**order)
            rows.append(row * weight[:, None])
            rhs.append(-power * x**2 * weight)
        solution, _, rank, _ = np.linalg.lstsq(np.vstack(rows), np.concatenate(rhs), rcond=None)
        if rank < len(solution):
            raise MeasureError("biquad fit: the responses do not determine the fit")
        p, r = solution[:2]
        if np.allclose(solution[2:], scale, rtol=1e-9, atol=0):
            break
        scale = np.abs(solution[2:])

    a0 = np.sqrt(r) if r > 0 else 0.0
    a1_squared = p + 2 * a0
    if a0 <= 0 or a1_squared <= 0 or np.any(solution[2:] <= 0):
        raise MeasureError(f"biquad fit: no real positive w0 and Q around {f_center:.4g} Hz")
    a1 = np.sqrt(a1_squared)
    magnitudes = np.sqrt(solution[2:]) / np.array([a0, a1, 1.0][: len(powers)])

    # sign of each gain from the measured phase against the fitted model
    s = 1j * np.sqrt(x)
    gains = []
    for magnitude, (h, order) in zip(magnitudes, responses):
        fitted = [a0, a1 * s, s**2][order] / (s**2 + a1 * s + a0)
        gains.append(magnitude * np.sign(np.sum(h[band] * np.conj(fitted)).real))
    return f_center * np.sqrt(a0), np.sqrt(a0) / a1, gains


def fit_biquad(f, lp, bp, hp=None):
    """Fit LP = KL w0^2/D, BP = KB (w0/Q) s/D, HP = KH s^2/D with D = s^2 + s w0/Q + w0^2.

    The fit uses the magnitudes between f0/5 and 5 f0. A parasitic pole at
    50 MHz adds about 1 degree at 1 MHz, enough to move an f0 taken from the
    phase by more than 1 % at Q = 0.707, while it changes the magnitude by
    0.02 %. The phase only gives the sign of each gain.
    """
    f = np.asarray(f, float)
    responses = [(np.asarray(lp, complex), 0), (np.asarray(bp, complex), 1)]
    if hp is not None:
        responses.append((np.asarray(hp, complex), 2))

    # the band-pass magnitude peaks at f0 whatever Q is
    f0 = f[np.argmax(np.abs(responses[1][0]))]
    for _ in range(3):
        f0, q, gains = _fit_band(f, responses, f0)

    if f.min() > f0 / 2 or f.max() < 2 * f0:
        raise MeasureError(
            f"biquad fit: the data span {f.min():.4g} Hz to {f.max():.4g} Hz, "
            f"the fit needs f0/2 = {f0 / 2:.4g} Hz to 2 f0 = {2 * f0:.4g} Hz"
        )
    hp_gain = float(gains[2]) if hp is not None else None
    return Biquad(float(f0), float(q), float(gains[0]), float(gains[1]), hp_gain)
