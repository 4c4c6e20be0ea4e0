from typing import NamedTuple

import numpy as np

from .errors import MeasureError

# A differential run may carry a common-mode part of up to a tenth of its
# response, because extracted wiring is not exactly symmetric.
MIRROR = 0.1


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


def _half_difference(pair):
    positive, negative = (np.asarray(x, complex) for x in pair)
    return (positive - negative) / 2, (positive + negative) / 2


def differential_loop_gain(vd1, vs1, vd2, vs2, iv2):
    """Differential-mode loop gain T of a loop opened at a pin pair by two probes

        vt_p s_p d_p dc 0 ac {tv}      it_p 0 d_p dc 0 ac {ti}
        vt_n s_n d_n dc 0 ac {-tv}     it_n 0 d_n dc 0 ac {-ti}

    with tv = 1, ti = 0 in run 1 and tv = 0, ti = 1 in run 2. Each argument is
    a pair (p side, n side) of the vectors that loop_gain takes.

    Driven antisymmetrically, a network that is symmetric in p and n moves each
    pair of twin nodes by equal and opposite amounts. The p side, with every n
    node held at minus its twin, is then the differential-mode half circuit,
    opened by one probe of unit strength, and T is Tian's loop gain of the half
    differences (xp - xn)/2 of every vector:

        Tv = -(vd1p - vd1n) / (vs1p - vs1n)
        Ti = -(iv2p - iv2n + 2) / (iv2p - iv2n)
        T = (Tv Ti - 1) / (Tv + Ti + 2)

    In whole differential quantities the probes inject 2 V and 2 A. The voltage
    ratio does not see that, the current ratio does, so Ti with 1 in place of 2
    is wrong by up to a factor of 2 wherever Ti sets T. A probe at one pin
    alone leaves the other pin closed and measures a different loop.

    The drive is checked from the record: 1 V and -1 V across the voltage
    probes in run 1, none in run 2, and a mirrored response in both runs. A
    probe reversed or driven in phase on one side leaves only common mode in
    its run. A current probe driven on one side only leaves the common-mode
    response of the loop, which is seen unless it stays below a tenth of the
    differential one at every frequency.
    """
    (vd1p, vd1n), (vs1p, vs1n), (vd2p, vd2n), (vs2p, vs2n), (iv2p, iv2n) = (
        tuple(np.asarray(x, complex) for x in pair) for pair in (vd1, vs1, vd2, vs2, iv2)
    )

    # probe check, 1 V across vt_p and -1 V across vt_n in run 1, nothing in run 2
    for side, vs, vd, wanted in (("p", vs1p, vd1p, 1), ("n", vs1n, vd1n, -1)):
        injected = vs - vd
        if np.max(np.abs(injected - wanted) / (1 + np.abs(vs) + np.abs(vd))) > 1e-4:
            raise MeasureError(
                f"loop: v(s_{side}) - v(d_{side}) is {np.median(injected.real):.3g} in run 1, "
                f"not {wanted}; is vt_{side} reversed or not driven at {wanted}?"
            )
    for side, vs, vd in (("p", vs2p, vd2p), ("n", vs2n, vd2n)):
        if np.max(np.abs(vs - vd) / (1e-12 + np.abs(vs) + np.abs(vd))) > 1e-4:
            raise MeasureError(f"loop: v(s_{side}) differs from v(d_{side}) in run 2; is vt_{side} not 0?")

    # mirror check, the common-mode part against the differential one
    vd1_dm, vd1_cm = _half_difference((vd1p, vd1n))
    vs1_dm, _ = _half_difference((vs1p, vs1n))
    vd2_dm, vd2_cm = _half_difference((vd2p, vd2n))
    iv2_dm, iv2_cm = _half_difference((iv2p, iv2n))
    checks = (
        ("v(d) in run 1", vd1_cm, np.abs(vs1_dm) + np.abs(vd1_dm)),
        ("v(d) in run 2", vd2_cm, np.abs(vd2_dm) + 1e-9 * np.max(np.abs(vd2_dm) + np.abs(vd2_cm))),
        ("i(vt) in run 2", iv2_cm, np.abs(iv2_dm) + np.abs(iv2_dm + 1)),
    )
    for what, common, scale in checks:
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.max(np.abs(common) / scale)
        if not ratio <= MIRROR:
            raise MeasureError(
                f"loop: {what} has a common-mode part {ratio:.2g} times the differential one; "
                "is a probe of one side reversed, undriven or driven in phase with the other?"
            )

    return loop_gain(vd1_dm, vs1_dm, vd2_dm, _half_difference((vs2p, vs2n))[0], iv2_dm)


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
