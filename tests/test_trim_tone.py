import unittest
from pathlib import Path

import numpy as np

from coquad_measure import MeasureError
from coquad_measure.spectrum import tone
from coquad_measure.trim import Candidate, fit_file, nearer, read_codes

from test_measure import biquad, record, run_cli, temporary_file, temporary_folder


def write_ac(path, f, f0, q, hp=True, gain=1.0):
    lp, bp, high = biquad(f, f0, q)
    reference = 0.5 * np.ones(len(f))
    columns = {"in": reference, "lp": 0.5 * gain * lp, "bp": 0.5 * gain * bp}
    if hp:
        columns["hp"] = 0.5 * gain * high
    names = ["frequency"]
    values = [f]
    for name, vector in columns.items():
        names += [name, name]
        values += [np.real(vector), np.imag(vector)]
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.array(values).T]
    Path(path).write_text("\n".join(lines) + "\n")


class Nearer(unittest.TestCase):
    def candidate(self, code, f0):
        return Candidate(code, f0, 0.7, 1.0, 1.0, 1.0)

    def test_both_orders(self):
        below = self.candidate(26, 0.985e6)
        above = self.candidate(27, 1.006e6)
        self.assertEqual(nearer([below, above], 1e6).code, 27)
        self.assertEqual(nearer([above, below], 1e6).code, 27)
        below = self.candidate(26, 0.996e6)
        self.assertEqual(nearer([below, above], 1e6).code, 26)
        self.assertEqual(nearer([above, below], 1e6).code, 26)

    def test_no_candidate(self):
        with self.assertRaises(MeasureError):
            nearer([], 1e6)


class Codes(unittest.TestCase):
    def write(self, text):
        return temporary_file(self, "trim_codes.txt", text)

    def test_read(self):
        self.assertEqual(read_codes(self.write("26 27\n")), [26, 27])

    def test_bad(self):
        for text in ("", "26\n", "26 x\n", "26 64\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                read_codes(self.write(text))
        with self.assertRaises(MeasureError):
            read_codes(Path("/nonexistent/trim_codes.txt"))


class TrimCommand(unittest.TestCase):
    f = np.logspace(4, np.log10(2e7), 133)

    def folder(self, f0_low, f0_high, codes="30 31"):
        path = temporary_folder(self)
        (path / "trim_codes.txt").write_text(codes + "\n")
        write_ac(path / "trim_low.txt", self.f, f0_low, 0.7)
        write_ac(path / "trim_high.txt", self.f, f0_high, 0.72)
        for side, f0 in (("low", f0_low), ("high", f0_high)):
            write_ac(path / f"trim_{side}_cm_low.txt", self.f, f0 * 1.02, 0.69, hp=False)
            write_ac(path / f"trim_{side}_cm_high.txt", self.f, f0 * 0.98, 0.73, hp=False)
            write_ac(path / f"trim_{side}_cm50_low.txt", self.f, f0 * 1.10, 0.65, hp=False, gain=0.86)
            write_ac(path / f"trim_{side}_cm50_high.txt", self.f, f0 * 1.14, 0.66, hp=False, gain=1.05)
        return path

    def test_keeps_nearer(self):
        result, figures = run_cli("trim", self.folder(0.97e6, 1.01e6), "--common-mode", "--common-mode-50")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 31)
        self.assertAlmostEqual(figures["f0_mhz"], 1.01, delta=1e-4)
        self.assertAlmostEqual(figures["q"], 0.72, delta=1e-4)
        self.assertAlmostEqual(figures["trim_error_pct"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["cm_low_f0_mhz"], 1.0302, delta=1e-4)
        self.assertAlmostEqual(figures["cm_high_q"], 0.73, delta=1e-4)
        self.assertAlmostEqual(figures["cm50_low_f0_mhz"], 1.111, delta=1e-4)
        self.assertAlmostEqual(figures["cm50_high_q"], 0.66, delta=1e-4)
        for shift, f0, q, gain in (("cm50_low", 1.111e6, 0.65, 0.86), ("cm50_high", 1.1514e6, 0.66, 1.05)):
            lp, _, _ = biquad(np.array([1e5]), f0, q)
            self.assertAlmostEqual(figures[f"{shift}_lp_db"], 20 * np.log10(gain * abs(lp[0])), delta=0.01)

        result, figures = run_cli("trim", self.folder(0.995e6, 1.03e6))
        self.assertEqual(figures["code"], 30)
        self.assertAlmostEqual(figures["trim_error_pct"], -0.5, delta=0.01)
        self.assertNotIn("cm_low_f0_mhz", figures)

    def test_missing_file(self):
        path = self.folder(0.97e6, 1.01e6)
        (path / "trim_high.txt").unlink()
        result, _ = run_cli("trim", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("trim_high.txt", result.stderr)

    def test_missing_common_mode_file(self):
        for name in ("trim_high_cm50_low.txt", "trim_high_cm50_high.txt"):
            with self.subTest(name=name):
                path = self.folder(0.97e6, 1.01e6)
                (path / name).unlink()
                result, _ = run_cli("trim", path, "--common-mode-50")
                self.assertEqual(result.returncode, 1)
                self.assertIn(name, result.stderr)

    def test_fit_file(self):
        path = self.folder(0.97e6, 1.01e6)
        candidate = fit_file(path / "trim_low.txt", 30)
        self.assertAlmostEqual(candidate.f0 / 0.97e6, 1, delta=1e-4)
        self.assertAlmostEqual(candidate.hp_gain, 1, delta=1e-3)


class Tone(unittest.TestCase):
    t = record(periods=400, points_per_period=100, frequency=1e7)

    def signal(self, gain=1.0, phase=0.0):
        # 100 kHz and 10 MHz on one record, the second carries gain and phase
        return 0.5 + 0.025 * np.sin(2 * np.pi * 1e5 * self.t) + gain * 0.025 * np.sin(2 * np.pi * 1e7 * self.t + phase)

    def test_known_tones(self):
        start, stop = self.t[-1] - 20e-6, self.t[-1]
        low = tone(self.t, self.signal(), 1e5, start, stop)
        high = tone(self.t, self.signal(0.5, np.radians(-60)), 1e7, start, stop)
        self.assertAlmostEqual(abs(low), 0.025, delta=1e-6)
        self.assertAlmostEqual(abs(high), 0.0125, delta=1e-6)
        self.assertAlmostEqual(np.degrees(np.angle(high / tone(self.t, self.signal(), 1e7, start, stop))), -60, delta=0.05)

    def test_factor_and_sign(self):
        start, stop = self.t[-1] - 20e-6, self.t[-1]
        reference = tone(self.t, self.signal(), 1e7, start, stop)
        doubled = tone(self.t, self.signal(2.0), 1e7, start, stop)
        inverted = tone(self.t, self.signal(-1.0), 1e7, start, stop)
        self.assertAlmostEqual(20 * np.log10(abs(doubled / reference)), 6.0206, delta=0.01)
        self.assertAlmostEqual(abs(np.degrees(np.angle(inverted / reference))), 180, delta=0.05)

    def test_bad_window(self):
        with self.assertRaisesRegex(MeasureError, "whole number"):
            tone(self.t, self.signal(), 1e5, self.t[-1] - 15e-6, self.t[-1])
        with self.assertRaisesRegex(MeasureError, "outside"):
            tone(self.t, self.signal(), 1e5, self.t[-1] - 20e-6, self.t[-1] + 20e-6)


class DriftCommand(unittest.TestCase):
    f = np.logspace(4, np.log10(2e7), 133)

    def folder(self, kept_side_f0, other_f0):
        path = temporary_folder(self)
        (path / "trim_codes.txt").write_text("37 38\n")
        write_ac(path / "trim_low.txt", self.f, other_f0, 0.7)
        write_ac(path / "trim_high.txt", self.f, kept_side_f0, 0.7)
        for side, scale in (("low", 0.5), ("high", 1.0)):
            for celsius, f0 in ((-40, 1.25e6), (27, 1.0e6), (85, 0.84e6)):
                write_ac(path / f"drift_{side}_{celsius}.txt", self.f, scale * f0, 0.7, hp=False)
        return path

    def test_drift_of_the_kept_code(self):
        result, figures = run_cli("drift", self.folder(1.004e6, 0.97e6))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 38)
        self.assertAlmostEqual(figures["f0_m40c_mhz"], 1.25, delta=1e-4)
        self.assertAlmostEqual(figures["f0_85c_mhz"], 0.84, delta=1e-4)
        self.assertAlmostEqual(figures["drift_pct_per_k"], 100 * (0.84 - 1.25) / 1.0 / 125, delta=1e-4)

    def test_missing_temperature(self):
        path = self.folder(1.004e6, 0.97e6)
        (path / "drift_high_85.txt").unlink()
        result, _ = run_cli("drift", path)
        self.assertEqual(result.returncode, 1)
        self.assertIn("drift_high_85.txt", result.stderr)
