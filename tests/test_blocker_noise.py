import math
import unittest

import numpy as np

from coquad_measure import MeasureError, read_wrdata
from coquad_measure.blocker import blocker
from coquad_measure.noise import BOLTZMANN, density_at, integrated, largest_clean_input, thermal_ratio

from test_measure import record, run_cli, temporary_folder
from test_trim_tone import write_ac

TONE = 1e5
BLOCKER = 3e6


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.array(columns).T]
    path.write_text("\n".join(lines) + "\n")


def write_blocker(path, code, lp_gain, blocker_peak=0.4, hp_gain=0.5, third_db=-30.0):
    # 15 us at the ngspice step of the bench, the last 10 us measured
    t = record(periods=1, points_per_period=4000, frequency=1 / 15e-6, seed=code)
    wanted = 0.05 * np.sin(2 * np.pi * TONE * t)
    phase = 2 * np.pi * BLOCKER * t
    vin = wanted + blocker_peak * np.sin(phase)
    lp = lp_gain * wanted + 0.1 * blocker_peak * np.sin(phase - 2.5)
    hp = 0.01 * wanted + hp_gain * blocker_peak * (np.sin(phase + 0.4) + 10 ** (third_db / 20) * np.sin(3 * phase + 0.2))
    write_table(path, ["time", "in", "lp", "hp", "code"], [t, vin, lp, hp, np.full(len(t), float(code))])


class Blocker(unittest.TestCase):
    def records(self, loud_gain, quiet_gain, third_db=-30.0):
        folder = temporary_folder(self)
        write_blocker(folder / "loud.txt", 30, loud_gain, third_db=third_db)
        write_blocker(folder / "quiet.txt", 30, quiet_gain, blocker_peak=0.0)
        return read_wrdata(folder / "loud.txt"), read_wrdata(folder / "quiet.txt")

    def test_known_shift_and_thd(self):
        for loud_gain, quiet_gain, third_db in ((0.5, 1.0, -24.0), (1.0, 0.5, -45.0)):
            with self.subTest(loud=loud_gain, quiet=quiet_gain):
                figures = blocker(*self.records(loud_gain, quiet_gain, third_db), TONE, BLOCKER)
                self.assertAlmostEqual(figures.lp_shift_db, 20 * math.log10(loud_gain / quiet_gain), delta=0.01)
                self.assertAlmostEqual(figures.lp_alone_db, 20 * math.log10(quiet_gain), delta=0.01)
                self.assertAlmostEqual(figures.hp_thd_db, third_db, delta=0.1)
                self.assertAlmostEqual(figures.hp_blocker_gain_db, 20 * math.log10(0.5), delta=0.01)

    def test_swapped_records(self):
        loud, quiet = self.records(0.5, 1.0)
        with self.assertRaisesRegex(MeasureError, "blocker"):
            blocker(quiet, loud, TONE, BLOCKER)

    def test_window_not_whole(self):
        with self.assertRaisesRegex(MeasureError, "whole number"):
            blocker(*self.records(0.5, 1.0), TONE, 3.05e6)

    def folder(self):
        path = temporary_folder(self)
        (path / "trim_codes.txt").write_text("30 31\n")
        f = np.logspace(4, np.log10(2e7), 133)
        write_ac(path / "trim_low.txt", f, 0.97e6, 0.7)
        write_ac(path / "trim_high.txt", f, 1.01e6, 0.7)
        for side, code, gain in (("low", 30, 0.9), ("high", 31, 0.6)):
            write_blocker(path / f"blocker_{side}.txt", code, gain)
            write_blocker(path / f"alone_{side}.txt", code, 1.0, blocker_peak=0.0)
        return path

    def test_command_kept_code(self):
        result, figures = run_cli("blocker", self.folder(), "--tone", TONE, "--blocker", BLOCKER)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["code"], 31)
        self.assertAlmostEqual(figures["lp_shift_db"], 20 * math.log10(0.6), delta=0.01)

    def test_command_bad_folder(self):
        for name in ("blocker_high.txt", "alone_low.txt", "trim_codes.txt"):
            with self.subTest(name=name):
                path = self.folder()
                (path / name).unlink()
                result, _ = run_cli("blocker", path, "--tone", TONE, "--blocker", BLOCKER)
                self.assertEqual(result.returncode, 1)
                self.assertIn(name, result.stderr)


class Noise(unittest.TestCase):
    f = np.logspace(3, np.log10(3e7), 90)

    def test_white_and_flicker(self):
        white = np.full(len(self.f), 100e-9)
        self.assertAlmostEqual(integrated(self.f, white, 1e3, 2e7) / (100e-9 * math.sqrt(2e7 - 1e3)), 1, delta=1e-6)
        flicker = 100e-9 * np.sqrt(1e4 / self.f)
        expected = 100e-9 * math.sqrt(1e4 * math.log(2e7 / 1e3))
        self.assertAlmostEqual(integrated(self.f, flicker, 1e3, 2e7) / expected, 1, delta=1e-6)
        self.assertAlmostEqual(density_at(self.f, flicker, 1e4) / 100e-9, 1, delta=1e-6)

    def test_bad_density(self):
        white = np.full(len(self.f), 100e-9)
        with self.assertRaisesRegex(MeasureError, "outside"):
            integrated(self.f[:-10], white[:-10], 1e3, 2e7)
        white[5] = 0
        with self.assertRaisesRegex(MeasureError, "zero or negative"):
            integrated(self.f, white, 1e3, 2e7)

    def test_thermal_ratio(self):
        impedance = 38e3
        thermal = math.sqrt(4 * BOLTZMANN * 300.15 * impedance)
        ratio, found = thermal_ratio(thermal, thermal / impedance, 27)
        self.assertAlmostEqual(ratio, 1, delta=1e-9)
        self.assertAlmostEqual(found, impedance, delta=1e-6)
        # half the noise of the same impedance, as from a network whose resistors are half silent
        ratio, _ = thermal_ratio(0.5 * thermal, 0.5 * thermal / impedance, 27)
        self.assertAlmostEqual(ratio, 0.5, delta=1e-9)
        with self.assertRaises(MeasureError):
            thermal_ratio(0.0, 1e-12, 27)

    def test_largest_clean_input(self):
        limit = -40.0
        self.assertEqual(largest_clean_input([(0.5, -46.7), (0.4, -50.0)], limit, 0.5), 0.5)
        # -36 dB at 0.5 V and -44 dB at 0.4 V: the limit lies halfway in dB of input
        halfway = 10 ** ((20 * math.log10(0.5) + 20 * math.log10(0.4)) / 40)
        for points in ([(0.5, -36.0), (0.4, -44.0)], [(0.4, -44.0), (0.5, -36.0)]):
            self.assertAlmostEqual(largest_clean_input(points, limit, 0.5), halfway, delta=1e-9)
        with self.assertRaisesRegex(MeasureError, "cap"):
            largest_clean_input([(0.4, -46.0)], limit, 0.5)
        with self.assertRaisesRegex(MeasureError, "even at"):
            largest_clean_input([(0.5, -30.0), (0.4, -35.0)], limit, 0.5)
        with self.assertRaises(MeasureError):
            largest_clean_input([], limit, 0.5)


if __name__ == "__main__":
    unittest.main()
