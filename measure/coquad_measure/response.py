import math
from typing import NamedTuple, Optional

import numpy as np

from .errors import MeasureError

BAND = 3.0
MIN_POINTS = 8
MAX_BEND = 0.5


class Biquad(NamedTuple):
    f0: float
    q: float
    lp_gain: float
    bp_gain: float
    hp_gain: Optional[float]
    pole: float = math.inf


def _check_span(f, f0):
    if f.min() > f0 / 2 or f.max() < 2 * f0:
        raise MeasureError(
            f"biquad fit: the data span {f.min():.4g} Hz to {f.max():.4g} Hz, "
            f"the fit needs f0/2 = {f0 / 2:.4g} Hz to 2 f0 = {2 * f0:.4g} Hz"
        )


def _split(c0, c1, c3):
    """p, r, e and u with u (x^2 + p x + r)(1 + e x) = c3 x^3 + x^2 + c1 x + c0."""
    p = c1
    for _ in range(100):
        u = 1 - c3 * p
        r = c0 / u
        following = (c1 - c3 * r) / u
        if abs(following - p) <= 1e-14 * (1 + abs(p)):
            u = 1 - c3 * following
            return following, c0 / u, c3 / u, u
        p = following
    raise MeasureError("biquad fit: the parasitic pole cannot be told from the biquad")


def _fit_band(f, responses, f_center):
    band = (f >= f_center / BAND) & (f <= f_center * BAND)
    if np.count_nonzero(band) < MIN_POINTS:
        raise MeasureError(
            f"biquad fit: {np.count_nonzero(band)} points between {f_center / BAND:.4g} Hz "
            f"and {f_center * BAND:.4g} Hz, at least {MIN_POINTS} are needed"
        )
    x = (f[band] / f_center) ** 2
    powers = [(np.abs(h[band]) ** 2, order) for h, order in responses]

    # |H|^2 |D|^2 (1 + e x) = g x^order with |D|^2 = x^2 + p x + r, p = a1^2 - 2 a0
    # and r = a0^2. Divided by 1 + e p, the product is a cubic whose x^2 term is
    # 1, linear in its other three terms and one g per response. Each row is
    # divided by g x^order of the previous pass, which makes its residual the
    # relative error of |H|^2, so the passes only settle the g of each response.
    scale = np.ones(len(powers))
    for _ in range(20):
        rows = []
        rhs = []
        for index, (power, order) in enumerate(powers):
            row = np.zeros((len(x), 3 + len(powers)))
            row[:, 0] = power
            row[:, 1] = power * x
            row[:, 2] = power * x**3
            row[:, 3 + index] = -(x**order)
            weight = 1.0 / (scale[index] * x**order)
            rows.append(row * weight[:, None])
            rhs.append(-power * x**2 * weight)
        solution, _, rank, _ = np.linalg.lstsq(np.vstack(rows), np.concatenate(rhs), rcond=None)
        if rank < len(solution):
            raise MeasureError("biquad fit: the responses do not determine the fit")
        if np.allclose(solution[3:], scale, rtol=1e-9, atol=0):
            break
        scale = np.abs(solution[3:])

    c0, c1, c3 = solution[:3]
    if c0 <= 0 or np.any(solution[3:] <= 0):
        raise MeasureError(f"biquad fit: no real positive w0 and Q around {f_center:.4g} Hz")
    p, r, extra, norm = _split(c0, c1, c3)
    a0 = np.sqrt(r) if r > 0 else 0.0
    a1_squared = p + 2 * a0
    if norm <= 0 or a0 <= 0 or a1_squared <= 0:
        raise MeasureError(f"biquad fit: no real positive w0 and Q around {f_center:.4g} Hz")
    if abs(extra) * x.max() > MAX_BEND:
        corner = f_center / np.sqrt(abs(extra))
        raise MeasureError(
            f"biquad fit: a real pole or zero near {corner:.4g} Hz bends the band "
            f"{f_center / BAND:.4g} Hz to {f_center * BAND:.4g} Hz by more than {MAX_BEND:.0%}"
        )
    a1 = np.sqrt(a1_squared)
    magnitudes = np.sqrt(solution[3:] / norm) / np.array([a0, a1, 1.0][: len(powers)])

    # sign of each gain from the measured phase against the fitted model
    s = 1j * np.sqrt(x)
    lag = 1 / (1 + s * np.sqrt(extra)) if extra > 0 else 1
    gains = []
    for magnitude, (h, order) in zip(magnitudes, responses):
        fitted = [a0, a1 * s, s**2][order] / (s**2 + a1 * s + a0) * lag
        gains.append(magnitude * np.sign(np.sum(h[band] * np.conj(fitted)).real))
    pole = f_center / np.sqrt(extra) if extra > 0 else math.inf
    return f_center * np.sqrt(a0), np.sqrt(a0) / a1, gains, pole


def fit_biquad(f, lp, bp, hp=None):
    """Fit LP = KL w0^2/(D P), BP = KB (w0/Q) s/(D P) and HP = KH s^2/(D P) with
    D = s^2 + s w0/Q + w0^2 and P = 1 + s/wp, one real pole shared by all outputs.

    The fit uses the magnitudes between f0/3 and 3 f0. The follower and buffer
    poles near 15 to 20 MHz already bend them there. Fitted as a plain biquad
    from f0/5 to 5 f0, one real pole at 10 f0 reads f0 2.2 % low and Q 3.7 %
    high, and a band of f0/2 to 2 f0 still leaves 0.8 % and 0.9 %. With the
    pole as a term, one pole leaves no bias and two (15 and 20 f0) leave under
    0.01 %. A pole or zero that moves |H|^2 at the band edge by more than half
    is refused.

    A parasitic pole at 50 MHz adds about 1 degree at 1 MHz, enough to move an
    f0 taken from the phase by more than 1 % at Q = 0.707, while it changes the
    magnitude by 0.02 %. The phase only gives the sign of each gain. The gains
    are those of the biquad alone, without the pole.
    """
    f = np.asarray(f, float)
    responses = [(np.asarray(lp, complex), 0), (np.asarray(bp, complex), 1)]
    if hp is not None:
        responses.append((np.asarray(hp, complex), 2))

    # the band-pass magnitude peaks at f0 whatever Q is
    f0 = f[np.argmax(np.abs(responses[1][0]))]
    for _ in range(3):
        _check_span(f, f0)
        f0, q, gains, pole = _fit_band(f, responses, f0)
    _check_span(f, f0)

    hp_gain = float(gains[2]) if hp is not None else None
    return Biquad(float(f0), float(q), float(gains[0]), float(gains[1]), hp_gain, float(pole))
