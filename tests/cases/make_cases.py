"""Writes the synthetic wrdata files beside this script (ac_biquad.txt,
tran_tone.txt, loop_pm60.txt, loop_pm75.txt, garbled.txt) from the formulas
below. Run it again with python3 after changing a formula."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def write_wrdata(path, scale_name, scale, vectors):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    names = [scale_name]
    columns = [scale]
    for name, vector in vectors.items():
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector)
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in np.array(columns).T:
        lines.append(" ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def ac_biquad():
    # f0 = 1 MHz, Q = 0.707, KL = 1, KB = -1, KH = 1, over an input of 0.5 V
    f = np.logspace(4, 8, 81)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * 1e6
    q = 0.707
    d = s**2 + s * w0 / q + w0**2
    vin = 0.5 * np.ones_like(s)
    write_wrdata(
        HERE / "ac_biquad.txt",
        "frequency",
        f,
        {
            "v(lp)": vin * w0**2 / d,
            "v(bp)": -vin * (w0 / q) * s / d,
            "v(hp)": vin * s**2 / d,
            "v(in)": vin,
        },
    )


def tran_tone():
    # 100 kHz differential tone of 0.2 V with the 2nd harmonic at -50 dB and
    # the 3rd at -60 dB, a common-mode 2nd harmonic that the difference removes,
    # on an uneven time step as ngspice gives
    rng = np.random.default_rng(7)
    frequency = 1e5
    t = np.sort(np.concatenate([[0, 3 / frequency], rng.uniform(0, 3 / frequency, 448)]))
    phase = 2 * np.pi * frequency * t
    tone = 0.1 * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(2 * phase + 0.4) + 10 ** (-60 / 20) * np.sin(3 * phase + 1.1))
    common = 0.5 + 0.01 * np.sin(2 * phase)
    write_wrdata(HERE / "tran_tone.txt", "time", t, {"v(outp)": common + tone / 2, "v(outn)": common - tone / 2})


def loop_two_pole(path, ugf, pm, f1=1e3):
    # T = T0 / ((1 + s/w1)(1 + s/w2)) with |T| = 1 and 180 + phase(T) = pm at ugf,
    # realised as gm / (Yo + Yi) of a unilateral driver and sense node
    f2 = ugf / np.tan(np.radians(180 - pm) - np.arctan(ugf / f1))
    t0 = np.hypot(1, ugf / f1) * np.hypot(1, ugf / f2)
    f = np.logspace(0, 9, 181)
    loop = t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    yo = 2e-5 + 2j * np.pi * f * 1e-13
    yi = 8e-5 + 2j * np.pi * f * 5e-13
    gm = loop * (yo + yi)

    # run 1, vtian = 1: v(S) - v(D) = 1, i(vtian) = -Yi v(S)
    vs1 = yo / (yo + yi + gm)
    vd1 = vs1 - 1
    # run 2, itian = 1 into D: v(S) = v(D), i(vtian) = -Yi v(S)
    vs2 = 1 / (yo + yi + gm)
    write_wrdata(
        path,
        "frequency",
        f,
        {"vd1": vd1, "vs1": vs1, "iv1": -yi * vs1, "vd2": vs2, "vs2": vs2, "iv2": -yi * vs2},
    )


def garbled():
    text = (HERE / "ac_biquad.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    (HERE / "garbled.txt").write_text("\n".join(text[:12]) + "\n")


if __name__ == "__main__":
    ac_biquad()
    tran_tone()
    loop_two_pole(HERE / "loop_pm60.txt", 10e6, 60)
    loop_two_pole(HERE / "loop_pm75.txt", 5e6, 75)
    garbled()
