import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from coquad_measure import MeasureError, fit_biquad, loop_gain, phase_margin, read_wrdata, thd

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
MEASURE = HERE.parent / "measure"


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(MEASURE))
    result = subprocess.run(
        [sys.executable, "-m", "coquad_measure", *map(str, args)],
        env=env,
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def temporary_folder(test):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    return Path(folder.name)


def temporary_file(test, name, text):
    path = temporary_folder(test) / name
    path.write_text(text)
    return path


def biquad(f, f0, q, parasitic=None):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    d = s**2 + s * w0 / q + w0**2
    extra = 1 / (1 + s / (2 * np.pi * parasitic)) if parasitic else 1
    return w0**2 / d * extra, (w0 / q) * s / d * extra, s**2 / d * extra


def record(periods=5, points_per_period=200, frequency=1e5, seed=1):
    # uneven time step, as ngspice writes it
    rng = np.random.default_rng(seed)
    end = periods / frequency
    inner = rng.uniform(0, end, periods * points_per_period - 2)
    return np.sort(np.concatenate([[0, end], inner]))


def tone(t, amplitude=0.1, harmonics=None, frequency=1e5):
    phase = 2 * np.pi * frequency * t
    v = 0.5 + amplitude * np.sin(phase)
    for k, level_db in (harmonics or {}).items():
        v += amplitude * 10 ** (level_db / 20) * np.sin(k * phase + 0.3 * k)
    return v


def probe_runs(f, gm, yo, yi, reverse, tv=1.0):
    # nodal equations with the probe vtian S D ac tv, itian 0 D ac ti, unknowns
    # v(D), v(S), i(vtian). The driver takes gm v(S) out of D through Yo, the
    # sense node has Yi to ground and takes reverse v(D).
    #   node S:  reverse v(D) + Yi v(S) + i(vtian) = 0
    #   node D:  Yo v(D) + gm v(S) - i(vtian) = ti
    #   vtian:   v(S) - v(D) = tv
    runs = []
    for run_tv, run_ti in ((tv, 0.0), (0.0, 1.0)):
        values = []
        for k in range(len(f)):
            matrix = np.array(
                [
                    [reverse[k], yi[k], 1],
                    [yo[k], gm[k], -1],
                    [-1, 1, 0],
                ]
            )
            values.append(np.linalg.solve(matrix, [0, run_ti, run_tv]))
        runs.append(np.array(values).T)
    (vd1, vs1, _), (vd2, vs2, iv2) = runs
    return vd1, vs1, vd2, vs2, iv2


def two_pole(f, ugf, pm, f1=1e3):
    f2 = ugf / np.tan(np.radians(180 - pm) - np.arctan(ugf / f1))
    t0 = np.hypot(1, ugf / f1) * np.hypot(1, ugf / f2)
    return t0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


class BiquadFit(unittest.TestCase):
    f = np.logspace(4, 8, 121)

    def test_known_f0_and_q(self):
        for f0, q in ((1.0e6, 0.707), (0.83e6, 0.64)):
            with self.subTest(f0=f0, q=q):
                lp, bp, hp = biquad(self.f, f0, q)
                fit = fit_biquad(self.f, 0.9 * lp, 1.1 * bp, 1.2 * hp)
                self.assertAlmostEqual(fit.f0 / f0, 1, delta=1e-6)
                self.assertAlmostEqual(fit.q / q, 1, delta=1e-6)
                self.assertAlmostEqual(fit.lp_gain, 0.9, delta=1e-6)
                self.assertAlmostEqual(fit.bp_gain, 1.1, delta=1e-6)
                self.assertAlmostEqual(fit.hp_gain, 1.2, delta=1e-6)

    def test_parasitic_pole(self):
        for f0, q in ((1.0e6, 0.707), (0.83e6, 0.64)):
            for with_hp in (False, True):
                with self.subTest(f0=f0, q=q, with_hp=with_hp):
                    lp, bp, hp = biquad(self.f, f0, q, parasitic=50e6)
                    fit = fit_biquad(self.f, lp, bp, hp if with_hp else None)
                    self.assertAlmostEqual(fit.f0 / f0, 1, delta=0.005)
                    self.assertAlmostEqual(fit.q / q, 1, delta=0.01)

    def test_pole_near_band(self):
        # fitted as a plain biquad, these read f0 up to 2.4 % low and Q up to 4 % high
        for f0 in (1.0e6, 0.83e6):
            for q in (0.707, 0.64):
                for ratio in (10, 20, 30):
                    for with_hp in (False, True):
                        with self.subTest(f0=f0, q=q, ratio=ratio, with_hp=with_hp):
                            lp, bp, hp = biquad(self.f, f0, q, parasitic=ratio * f0)
                            fit = fit_biquad(self.f, 0.9 * lp, -1.1 * bp, 1.2 * hp if with_hp else None)
                            self.assertAlmostEqual(fit.f0 / f0, 1, delta=1e-4)
                            self.assertAlmostEqual(fit.q / q, 1, delta=1e-4)
                            self.assertAlmostEqual(fit.pole / (ratio * f0), 1, delta=1e-3)
                            self.assertAlmostEqual(fit.lp_gain, 0.9, delta=1e-4)
                            self.assertAlmostEqual(fit.bp_gain, -1.1, delta=1e-4)
                            if with_hp:
                                self.assertAlmostEqual(fit.hp_gain, 1.2, delta=1e-4)

    def test_pole_above_ten_f0(self):
        for f0 in (1.0e6, 0.83e6, 1.2e6):
            for q in (0.707, 0.64, 0.78):
                for ratio in (10, 14, 20, 35, 50, 70, 100):
                    for sign in (1, -1):
                        with self.subTest(f0=f0, q=q, ratio=ratio, sign=sign):
                            lp, bp, hp = biquad(self.f, f0, q, parasitic=ratio * f0)
                            fit = fit_biquad(self.f, lp, sign * bp, hp)
                            self.assertAlmostEqual(fit.f0 / f0, 1, delta=0.005)
                            self.assertAlmostEqual(fit.q / q, 1, delta=0.02)
                            self.assertEqual(fit.bp_gain > 0, sign > 0)

    def test_two_poles(self):
        for f0, q in ((1.0e6, 0.707), (0.83e6, 0.64)):
            with self.subTest(f0=f0, q=q):
                lp, bp, hp = biquad(self.f, f0, q, parasitic=15 * f0)
                second = 1 / (1 + 1j * self.f / (20 * f0))
                fit = fit_biquad(self.f, lp * second, bp * second, hp * second)
                self.assertAlmostEqual(fit.f0 / f0, 1, delta=2e-4)
                self.assertAlmostEqual(fit.q / q, 1, delta=2e-4)

    def test_no_pole(self):
        lp, bp, hp = biquad(self.f, 1e6, 0.707)
        self.assertGreater(fit_biquad(self.f, lp, bp, hp).pole, 1e9)

    def test_pole_inside_band(self):
        lp, bp, hp = biquad(self.f, 1e6, 0.707, parasitic=2e6)
        with self.assertRaisesRegex(MeasureError, "pole or zero"):
            fit_biquad(self.f, lp, bp, hp)

    def test_double_q_is_seen(self):
        lp, bp, _ = biquad(self.f, 1e6, 1.414, parasitic=50e6)
        fit = fit_biquad(self.f, lp, bp)
        self.assertAlmostEqual(fit.q / 1.414, 1, delta=0.01)

    def test_band_pass_sign(self):
        lp, bp, hp = biquad(self.f, 1e6, 0.707)
        fit = fit_biquad(self.f, lp, -bp, hp)
        self.assertAlmostEqual(fit.f0, 1e6, delta=1)
        self.assertAlmostEqual(fit.q, 0.707, delta=1e-6)
        self.assertAlmostEqual(fit.bp_gain, -1, delta=1e-6)
        self.assertAlmostEqual(fit.lp_gain, 1, delta=1e-6)

    def test_data_stop_below_f0(self):
        f = np.logspace(4, np.log10(0.7e6), 60)
        lp, bp, _ = biquad(f, 1e6, 0.707)
        with self.assertRaisesRegex(MeasureError, "2 f0"):
            fit_biquad(f, lp, bp)

    def test_data_start_above_f0(self):
        f = np.logspace(np.log10(1.5e6), 8, 60)
        lp, bp, _ = biquad(f, 1e6, 0.707)
        with self.assertRaisesRegex(MeasureError, "f0/2"):
            fit_biquad(f, lp, bp)

    def test_too_few_points(self):
        f = np.logspace(4, 8, 9)
        lp, bp, _ = biquad(f, 1e6, 0.707)
        with self.assertRaisesRegex(MeasureError, "points"):
            fit_biquad(f, lp, bp)


class Distortion(unittest.TestCase):
    t = record()
    second_and_third = 10 * np.log10(10 ** (-50 / 10) + 10 ** (-60 / 10))

    def test_second_and_third(self):
        thd_db, amplitudes = thd(self.t, tone(self.t, harmonics={2: -50, 3: -60}), 1e5)
        self.assertAlmostEqual(thd_db, self.second_and_third, delta=0.01)
        self.assertAlmostEqual(amplitudes[0], 0.1, delta=1e-5)
        self.assertAlmostEqual(amplitudes[1] / (0.1 * 10 ** (-50 / 20)), 1, delta=1e-3)
        self.assertAlmostEqual(amplitudes[2] / (0.1 * 10 ** (-60 / 20)), 1, delta=1e-3)

    def test_third_only(self):
        thd_db, _ = thd(self.t, tone(self.t, harmonics={3: -60}), 1e5)
        self.assertAlmostEqual(thd_db, -60, delta=0.01)

    def test_harmonics_doubled(self):
        thd_db, _ = thd(self.t, tone(self.t, harmonics={2: -50 + 6.0206, 3: -60 + 6.0206}), 1e5)
        self.assertAlmostEqual(thd_db, self.second_and_third + 6.0206, delta=0.01)

    def test_differential(self):
        v = tone(self.t, harmonics={2: -50, 3: -60}) - 0.5
        common = 0.5 + 0.02 * np.sin(2 * np.pi * 2e5 * self.t)
        positive = common + v / 2
        negative = common - v / 2
        thd_db, _ = thd(self.t, positive - negative, 1e5)
        self.assertAlmostEqual(thd_db, self.second_and_third, delta=0.01)
        single_db, _ = thd(self.t, positive, 1e5)
        self.assertGreater(single_db, -20)

    def test_last_periods_only(self):
        v = tone(self.t, harmonics={2: -50, 3: -60})
        start = self.t < 2.5e-5
        v[start] += 0.05 * np.sin(2 * np.pi * 3e5 * self.t[start])
        thd_db, _ = thd(self.t, v, 1e5, periods=2)
        self.assertAlmostEqual(thd_db, self.second_and_third, delta=0.01)

    def test_short_record(self):
        t = self.t[self.t <= 1.5e-5]
        with self.assertRaisesRegex(MeasureError, "periods"):
            thd(t, tone(t), 1e5, periods=2)

    def test_no_fundamental(self):
        with self.assertRaisesRegex(MeasureError, "fundamental"):
            thd(self.t, 0.5 + 1e-3 * np.sin(2 * np.pi * 2e5 * self.t), 1e5)
        with self.assertRaisesRegex(MeasureError, "fundamental"):
            thd(self.t, np.full(len(self.t), 0.5), 1e5)


class LoopGain(unittest.TestCase):
    f = np.logspace(0, 9, 181)
    s = 2j * np.pi * f

    def test_tian_against_network(self):
        gm = 1e-3 * np.ones(len(self.f))
        yo = 2e-5 + self.s * 0.1e-12
        yi = 1e-7 + self.s * 2e-12
        for reverse in (np.zeros(len(self.f)), 1e-6 + self.s * 5e-15):
            with self.subTest(reverse=reverse[0]):
                loop = loop_gain(*probe_runs(self.f, gm, yo, yi, reverse))
                # Middlebrook's T of this network, from Tv = (gm + Yi)/(Yo + reverse)
                # and Ti = (Yo + gm)/(Yi + reverse)
                known = (gm - reverse) / (yo + yi + 2 * reverse)
                self.assertLess(np.max(np.abs(loop / known - 1)), 1e-6)
        self.assertGreater(known[0].real, 40)

    def test_two_pole_margin(self):
        yo = 2e-5 + self.s * 1e-13
        yi = 8e-5 + self.s * 5e-13
        for pm in (45, 60, 75):
            with self.subTest(pm=pm):
                gm = two_pole(self.f, 10e6, pm) * (yo + yi)
                loop = loop_gain(*probe_runs(self.f, gm, yo, yi, np.zeros(len(self.f))))
                margin = phase_margin(self.f, loop)
                self.assertAlmostEqual(margin.pm, pm, delta=0.05)
                self.assertAlmostEqual(margin.ugf / 10e6, 1, delta=0.001)

    def test_reversed_probe(self):
        yo = 2e-5 * np.ones(len(self.f))
        yi = 8e-5 * np.ones(len(self.f))
        gm = two_pole(self.f, 10e6, 60) * (yo + yi)
        with self.assertRaisesRegex(MeasureError, "reversed"):
            loop_gain(*probe_runs(self.f, gm, yo, yi, np.zeros(len(self.f)), tv=-1.0))

    def test_positive_feedback(self):
        with self.assertRaisesRegex(MeasureError, "positive feedback"):
            phase_margin(self.f, -two_pole(self.f, 10e6, 60))

    def test_no_crossing(self):
        with self.assertRaisesRegex(MeasureError, "above 1"):
            phase_margin(self.f, two_pole(self.f, 10e6, 60) * 1e6)
        with self.assertRaisesRegex(MeasureError, "below 1"):
            phase_margin(self.f, two_pole(self.f, 10e6, 60) * 1e-6)

    def test_loop_in_place(self):
        # a fast local loop seen through the slow filter loops: |T| dips below 1
        # near 300 kHz and the unwrapped phase gains a whole turn before the crossing
        local = two_pole(self.f, 20e6, 50)
        shaped = np.where(self.f < 3e6, np.minimum(np.abs(local), 0.8 + np.abs(np.log10(self.f / 3e5))), np.abs(local))
        turn = 2 * np.pi / (1 + (3e5 / self.f) ** 4)
        loop = shaped * np.exp(1j * (np.angle(local) + turn))
        margin = phase_margin(self.f, loop)
        self.assertAlmostEqual(margin.ugf / 20e6, 1, delta=0.002)
        self.assertAlmostEqual(margin.pm, 50, delta=0.1)

class Reader(unittest.TestCase):
    header = "frequency       v(lp)           v(lp)           v(in)\n"
    row = " 1.00000000e+05  9.90118088e-01 -9.89154172e-02  1.0e+00\n"

    def write(self, text):
        return temporary_file(self, "case.txt", text)

    def test_ac_file(self):
        table = read_wrdata(CASES / "ac_biquad.txt")
        self.assertEqual(table.names, ["frequency", "v(lp)", "v(bp)", "v(hp)", "v(in)"])
        self.assertEqual(table.scale.dtype.kind, "f")
        self.assertEqual(table["v(bp)"].dtype.kind, "c")
        self.assertEqual(len(table.scale), 81)
        self.assertAlmostEqual(table["V(LP)"][0], 0.499949965 - 0.00707213529j, places=9)

    def test_transient_file(self):
        table = read_wrdata(CASES / "tran_tone.txt")
        self.assertEqual(table.names, ["time", "v(outp)", "v(outn)"])
        self.assertEqual(table["v(outp)"].dtype.kind, "f")

    def test_bad_files(self):
        second = " 2.00000000e+05  9.90118088e-01 -9.89154172e-02  1.0e+00\n"
        cases = [
            ("no data", ""),
            ("no data", self.header),
            ("5 fields", self.header + self.row + " 2.0e+05 1.0 2.0 3.0 4.0\n"),
            ("not a number", self.header + self.row + " 2.0e+05 1.0 abc 1.0\n"),
            ("NaN", self.header + self.row + " 2.0e+05 1.0 nan 1.0\n"),
            ("does not increase", self.header + second + self.row),
            ("apart", "frequency v(a) v(b) v(a)\n 1 2 3 4\n"),
        ]
        for message, text in cases:
            with self.subTest(message=message):
                with self.assertRaisesRegex(MeasureError, message):
                    read_wrdata(self.write(text))

    def test_missing(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            read_wrdata(CASES / "no_such_file.txt")
        table = read_wrdata(self.write(self.header + self.row))
        with self.assertRaisesRegex(MeasureError, "no vector"):
            table["v(bp)"]


class CommandLine(unittest.TestCase):
    def test_ac(self):
        result, figures = run_cli(
            "ac", CASES / "ac_biquad.txt", "--lp", "v(lp)", "--bp", "v(bp)", "--hp", "v(hp)", "--ref", "v(in)", "--prefix", "tt_"
        )
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(list(figures), ["tt_f0_mhz", "tt_q", "tt_lp_gain", "tt_bp_gain", "tt_hp_gain"])
        self.assertAlmostEqual(figures["tt_f0_mhz"], 1.0, delta=1e-5)
        self.assertAlmostEqual(figures["tt_q"], 0.707, delta=1e-5)
        self.assertAlmostEqual(figures["tt_lp_gain"], 1.0, delta=1e-5)
        self.assertAlmostEqual(figures["tt_bp_gain"], -1.0, delta=1e-5)
        self.assertAlmostEqual(figures["tt_hp_gain"], 1.0, delta=1e-5)

        # without --ref the 0.5 V input is left in the gains
        _, figures = run_cli("ac", CASES / "ac_biquad.txt", "--lp", "v(lp)", "--bp", "v(bp)")
        self.assertAlmostEqual(figures["lp_gain"], 0.5, delta=1e-5)
        self.assertNotIn("hp_gain", figures)

    def test_thd(self):
        args = ("thd", CASES / "tran_tone.txt", "--freq", "1e5", "--pos", "v(outp)")
        result, figures = run_cli(*args, "--neg", "v(outn)")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["thd_db"], 10 * np.log10(1e-5 + 1e-6), delta=0.01)
        _, figures = run_cli(*args, "--name", "thd_single_db")
        self.assertGreater(figures["thd_single_db"], -20)

    def test_loop_worst(self):
        files = [CASES / "loop_pm60.txt", CASES / "loop_pm75.txt"]
        for order in (files, files[::-1]):
            with self.subTest(first=order[0].stem):
                result, figures = run_cli("loop", *order, "--name", "pm_x_deg")
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figures["pm_x_deg"], 60, delta=0.05)
                self.assertAlmostEqual(figures["pm_x_deg_loop_pm75_pm_deg"], 75, delta=0.05)
                self.assertAlmostEqual(figures["pm_x_deg_loop_pm60_ugf_mhz"], 10, delta=0.01)
                self.assertAlmostEqual(figures["pm_x_deg_loop_pm75_ugf_mhz"], 5, delta=0.005)

    def test_errors(self):
        cases = {
            "missing file": ("ac", CASES / "no_such_file.txt", "--lp", "v(lp)", "--bp", "v(bp)"),
            "garbled line": ("ac", CASES / "garbled.txt", "--lp", "v(lp)", "--bp", "v(bp)"),
            "missing vector": ("ac", CASES / "ac_biquad.txt", "--lp", "v(lp)", "--bp", "v(bpx)"),
            "too short": ("thd", CASES / "tran_tone.txt", "--freq", "1e5", "--pos", "v(outp)", "--periods", "4"),
            "not a loop file": ("loop", CASES / "ac_biquad.txt", "--name", "pm_x_deg"),
        }
        for case, args in cases.items():
            with self.subTest(case=case):
                result, _ = run_cli(*args)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn("coquad_measure: error:", result.stderr)


if __name__ == "__main__":
    unittest.main()
