import unittest

import numpy as np

from test_measure import record, run_cli, temporary_folder, tone
from test_trim_tone import write_ac


def write_tran(path, code, harmonics, complex_record=False, with_code=True):
    t = record(periods=3, points_per_period=400, seed=code)
    lp = tone(t, harmonics=harmonics) - 0.5
    columns = [t, lp]
    names = ["time", "lp"]
    if complex_record:
        columns.append(np.zeros(len(t)))
        names.append("lp")
    if with_code:
        columns.append(np.full(len(t), float(code)))
        names.append("code")
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.array(columns).T]
    path.write_text("\n".join(lines) + "\n")


class TrimThd(unittest.TestCase):
    f = np.logspace(4, np.log10(2e7), 133)
    low_db = -50.0
    high_db = -60.0

    def folder(self, f0_low, f0_high, codes=(30, 31)):
        path = temporary_folder(self)
        (path / "trim_codes.txt").write_text(f"{codes[0]} {codes[1]}\n")
        write_ac(path / "trim_low.txt", self.f, f0_low, 0.7)
        write_ac(path / "trim_high.txt", self.f, f0_high, 0.72)
        write_tran(path / "thd_low.txt", codes[0], {2: self.low_db})
        write_tran(path / "thd_high.txt", codes[1], {3: self.high_db})
        return path

    def run_thd(self, folder):
        return run_cli("trim-thd", folder, "--freq", "1e5", "--pos", "lp")

    def test_kept_code(self):
        # the same rule as the trim bench: the nearer f0, whichever side it lies on
        for f0_low, f0_high, code, thd_db in ((0.97e6, 1.01e6, 31, self.high_db), (0.995e6, 1.03e6, 30, self.low_db)):
            with self.subTest(code=code):
                folder = self.folder(f0_low, f0_high)
                result, figures = self.run_thd(folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(list(figures), ["code", "thd_db"])
                self.assertEqual(figures["code"], code)
                self.assertAlmostEqual(figures["thd_db"], thd_db, delta=0.01)
                _, trim = run_cli("trim", folder)
                self.assertEqual(trim["code"], code)

    def test_bad_folder(self):
        def missing(name):
            return lambda path: (path / name).unlink()

        def garbled(name):
            def change(path):
                lines = (path / name).read_text().splitlines()
                lines[7] = lines[7].replace("e", "x", 2)
                (path / name).write_text("\n".join(lines) + "\n")

            return change

        def other_code(name, code):
            return lambda path: write_tran(path / name, code, {2: -50.0})

        cases = {
            "kept record missing": ("thd_high.txt", missing("thd_high.txt")),
            "other record missing": ("thd_low.txt", missing("thd_low.txt")),
            "kept record garbled": ("thd_high.txt", garbled("thd_high.txt")),
            "other record garbled": ("thd_low.txt", garbled("thd_low.txt")),
            "kept record at the other code": ("thd_high.txt", other_code("thd_high.txt", 30)),
            "records swapped": ("thd_low.txt", other_code("thd_low.txt", 31)),
            "codes missing": ("trim_codes.txt", missing("trim_codes.txt")),
            "fit missing": ("trim_low.txt", missing("trim_low.txt")),
            "complex record": ("thd_high.txt", lambda path: write_tran(path / "thd_high.txt", 31, {}, complex_record=True)),
            "record without its code": ("thd_high.txt", lambda path: write_tran(path / "thd_high.txt", 31, {}, with_code=False)),
        }
        for case, (name, change) in cases.items():
            with self.subTest(case=case):
                folder = self.folder(0.97e6, 1.01e6)
                change(folder)
                result, _ = self.run_thd(folder)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn("coquad_measure: error:", result.stderr)
                self.assertIn(name, result.stderr)


if __name__ == "__main__":
    unittest.main()
