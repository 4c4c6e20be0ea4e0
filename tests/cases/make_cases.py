"""Writes the synthetic wrdata files beside this script (ac_biquad.txt,
tran_tone.txt, loop_pm60.txt, loop_pm75.txt, loop_pair_pm50.txt,
loop_pair_pm65.txt, loop_pair_in_phase.txt, garbled.txt) from the formulas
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


def two_pole(f, ugf, pm, f1=1e3):
    # T = T0 / ((1 + s/w1)(1 + s/w2)) with |T| = 1 and 180 + phase(T) = pm at ugf
    f2 = ugf / np.tan(np.radians(180 - pm) - np.arctan(ugf / f1))
    t0 = np.hypot(1, ugf / f1) * np.hypot(1, ugf / f2)
    return t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def probe(gm, yo, yi):
    # a unilateral driver gm with Yo at D and Yi at S, opened by vtian S D
    # run 1, vtian = 1: v(S) - v(D) = 1, i(vtian) = -Yi v(S)
    vs1 = yo / (yo + yi + gm)
    # run 2, itian = 1 into D: v(S) = v(D), i(vtian) = -Yi v(S)
    vs2 = 1 / (yo + yi + gm)
    return {"vd1": vs1 - 1, "vs1": vs1, "iv1": -yi * vs1, "vd2": vs2, "vs2": vs2, "iv2": -yi * vs2}


def loop_two_pole(path, ugf, pm):
    # T = gm / (Yo + Yi)
    f = np.logspace(0, 9, 181)
    yo = 2e-5 + 2j * np.pi * f * 1e-13
    yi = 8e-5 + 2j * np.pi * f * 5e-13
    gm = two_pole(f, ugf, pm) * (yo + yi)
    write_wrdata(path, "frequency", f, probe(gm, yo, yi))


def loop_pair(path, ugf, pm, in_phase_current=False):
    # A pin pair driven antisymmetrically: the p side is the differential-mode
    # half circuit with T = gm / (Yo + Yi), the n side its mirror. The common
    # mode has a quarter of that gm. With in_phase_current, it_n is driven at +1
    # in run 2, which leaves only the common-mode half circuit, the same on both
    # sides.
    f = np.logspace(0, 9, 181)
    yo = 2e-5 + 2j * np.pi * f * 1e-13
    yi = 8e-5 + 2j * np.pi * f * 5e-13
    gm = two_pole(f, ugf, pm) * (yo + yi)
    differential = probe(gm, yo, yi)
    common = probe(gm / 4, yo, yi)
    vectors = {}
    for name in ("vd1", "vs1", "vd2", "vs2", "iv2"):
        positive = common[name] if in_phase_current and name.endswith("2") else differential[name]
        negative = positive if in_phase_current and name.endswith("2") else -positive
        vectors[f"{name}p"] = positive
        vectors[f"{name}n"] = negative
    write_wrdata(path, "frequency", f, vectors)


def garbled():
    text = (HERE / "ac_biquad.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    (HERE / "garbled.txt").write_text("\n".join(text[:12]) + "\n")


if __name__ == "__main__":
    ac_biquad()
    tran_tone()
    loop_two_pole(HERE / "loop_pm60.txt", 10e6, 60)
    loop_two_pole(HERE / "loop_pm75.txt", 5e6, 75)
    loop_pair(HERE / "loop_pair_pm50.txt", 20e6, 50)
    loop_pair(HERE / "loop_pair_pm65.txt", 8e6, 65)
    loop_pair(HERE / "loop_pair_in_phase.txt", 20e6, 50, in_phase_current=True)
    garbled()
