from typing import NamedTuple

import numpy as np

from .errors import MeasureError


class Margin(NamedTuple):
    ugf: float
    pm: float


def loop_gain(vd1, vs1, vd2, vs2, iv2):
    """Loop gain T from the two runs of the probe

        vtian S D dc 0 ac {tv}
        itian 0 D dc 0 ac {ti}

    with tv = 1, ti = 0 in run 1 and tv = 0, ti = 1 in run 2 (Tian et al.,
    "Striving for small-signal stability", IEEE Circuits and Devices, 2001).
    Run 1 alone is Middlebrook's voltage injection and run 2 alone his current
    injection, so i(vtian) of run 1 is not needed. T is positive at low
    frequency for a negative-feedback loop.
    """
    vd1, vs1, vd2, vs2, iv2 = (np.asarray(x, complex) for x in (vd1, vs1, vd2, vs2, iv2))

    # probe check, v(S) - v(D) is the injected voltage
    scale = 1 + np.abs(vs1) + np.abs(vd1)
    if np.max(np.abs(vs1 - vd1 - 1) / scale) > 1e-4:
        raise MeasureError("loop: v(S) - v(D) is not 1 in run 1; is vtian reversed or tv not 1?")
    scale = 1e-12 + np.abs(vs2) + np.abs(vd2)
    if np.max(np.abs(vs2 - vd2) / scale) > 1e-4:
        raise MeasureError("loop: v(S) differs from v(D) in run 2; is tv not 0?")

    # voltage ratio: v(D) returned for v(S) applied
    tv = -vd1 / vs1
    # current ratio: the current into D (i(vtian) + 1) for the current into S (-i(vtian))
    ti = -(iv2 + 1) / iv2
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, loop):
    """Unity-gain frequency and phase margin at the last downward crossing of |T| = 1.

    A loop measured in place inside the filter also returns through the slow
    integrator loops, so |T| can cross 1 near f0 as well. The margin that
    decides stability is the one at the highest crossing, where the local loop
    alone is left. |T| is interpolated linearly in log |T| against log f, the
    phase linearly in log f, and the margin is wrapped into (-180, 180].
    """
    f = np.asarray(f, float)
    loop = np.asarray(loop, complex)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    if abs(phase[0]) > 120:
        raise MeasureError(
            f"loop: T has a phase of {phase[0]:.1f} deg at {f[0]:.4g} Hz "
            "(positive feedback, or the probe is reversed)"
        )
    if magnitude.max() < 1:
        raise MeasureError(f"loop: |T| is below 1 at every frequency from {f[0]:.4g} Hz")
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop: |T| stays above 1 up to {f[-1]:.4g} Hz")

    k = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[-1] + 1
    log_f = np.log(f[k - 1 : k + 1])
    log_magnitude = np.log(magnitude[k - 1 : k + 1])
    weight = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    ugf = np.exp(log_f[0] + weight * (log_f[1] - log_f[0]))
    pm = 180 + phase[k - 1] + weight * (phase[k] - phase[k - 1])
    pm = (pm + 180) % 360 - 180
    if pm == -180:
        pm = 180.0
    return Margin(float(ugf), float(pm))
