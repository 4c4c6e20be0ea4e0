import os
import subprocess
import sys
import unittest

import numpy as np

from test_measure import HERE, MEASURE, temporary_folder
from test_trim_tone import write_ac

PLOTS = HERE.parent / "doc" / "plots"
sys.path.insert(0, str(PLOTS))

from performance import limit, worst  # noqa: E402
from run_folder import (RunError, extracted_core, kept_code, offsets, parse_where,  # noqa: E402
                        read_values, samples_of)

HEADER = "row,where,value,unit,netlist\n"


def run_script(name, *args, cwd=None):
    env = dict(os.environ, PYTHONPATH=str(MEASURE))
    return subprocess.run([sys.executable, str(PLOTS / name), *map(str, args),
                           "--command", "make test", "--date", "2026-12-24"],
                          env=env, cwd=cwd, capture_output=True, text=True)


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def write_netlists(folder, extracted=True):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    if extracted:
        (netlists / "coquad_int1.spice").write_text("* coquad_int1, extracted by Magic\n")
    else:
        (netlists / "coquad_int1.schematic.spice").write_text("* coquad_int1\n")


def write_trim(folder, codes, kept, f0_low=0.985e6, f0_high=1.004e6):
    folder.mkdir(parents=True, exist_ok=True)
    f = np.logspace(4, np.log10(2e7), 133)
    (folder / "trim_codes.txt").write_text(f"{codes[0]} {codes[1]}\n")
    write_ac(folder / "trim_low.txt", f, f0_low, 0.68)
    write_ac(folder / "trim_high.txt", f, f0_high, 0.70)
    (folder / "post.log").write_text(f"code = {kept}\nf0_mhz = 1\nq = 0.7\n")


def write_offsets(folder, values):
    for sample, value in enumerate(values, start=1):
        log = folder / "spec" / "offset" / f"tt_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"lpavg = {value / 1000:e}\nvos_mv = {value}\nvr1_mv = 1.5\n")


class Values(unittest.TestCase):
    def test_places(self):
        self.assertEqual(parse_where("ss_hot"), ("ss_hot", None, ""))
        self.assertEqual(parse_where("tt sample 26"), ("tt", 26, ""))
        self.assertEqual(parse_where("tt, 3sigma of 40 samples"), ("tt", None, ""))
        self.assertEqual(parse_where("ff_cold temp=85 vdd=1.89"), ("ff_cold", None, "temp=85 vdd=1.89"))
        with self.assertRaises(RunError):
            parse_where("tt sample")

    def test_known_answer(self):
        folder = temporary_folder(self)
        write_values(folder, HEADER + "f0,ss_cold,0.985059,MHz,schematic\n"
                     "q_mismatch,tt sample 2,0.69,,schematic\nq_mismatch,tt sample 1,0.70,,schematic\n"
                     'offset,"tt, 3sigma of 40 samples",-13.8,mV,schematic\n')
        values = read_values(folder)
        self.assertEqual([value.row for value in values], ["f0", "q_mismatch", "q_mismatch", "offset"])
        self.assertEqual(values[0].corner, "ss_cold")
        self.assertAlmostEqual(values[0].value, 0.985059)
        self.assertEqual(values[0].unit, "MHz")
        self.assertEqual([value.value for value in samples_of(values, "q_mismatch", 2)], [0.70, 0.69])
        with self.assertRaises(RunError):
            samples_of(values, "q_mismatch", 3)

    def test_bad_files(self):
        cases = {
            "missing": None,
            "empty": "",
            "header": "row,where,value\nf0,tt,1.0\n",
            "not a number": HEADER + "f0,tt,1.0x,MHz,schematic\n",
            "nan": HEADER + "f0,tt,nan,MHz,schematic\n",
            "short line": HEADER + "f0,tt,1.0,MHz\n",
            "netlist": HEADER + "f0,tt,1.0,MHz,model\n",
            "place": HEADER + "f0,tt sample x,1.0,MHz,schematic\n",
            "no rows": HEADER,
        }
        for name, text in cases.items():
            with self.subTest(name):
                folder = temporary_folder(self)
                if text is not None:
                    write_values(folder, text)
                with self.assertRaises(RunError):
                    read_values(folder)

    def test_duplicate_sample(self):
        folder = temporary_folder(self)
        write_values(folder, HEADER + "q_mismatch,tt sample 1,0.70,,schematic\n"
                     "q_mismatch,tt sample 1,0.69,,schematic\n")
        with self.assertRaises(RunError):
            samples_of(read_values(folder), "q_mismatch", 1)


class Netlist(unittest.TestCase):
    def test_kinds(self):
        folder = temporary_folder(self)
        write_netlists(folder)
        self.assertTrue(extracted_core(folder))
        folder = temporary_folder(self)
        write_netlists(folder, extracted=False)
        self.assertFalse(extracted_core(folder))
        with self.assertRaises(RunError):
            extracted_core(temporary_folder(self))


class KeptCode(unittest.TestCase):
    def test_both_sides(self):
        for kept, name in ((37, "trim_low.txt"), (38, "trim_high.txt")):
            with self.subTest(kept=kept):
                folder = temporary_folder(self) / "tt"
                write_trim(folder, (37, 38), kept)
                code, path = kept_code(folder)
                self.assertEqual(code, kept)
                self.assertEqual(path.name, name)

    def test_bad_folder(self):
        def no_post(folder):
            (folder / "post.log").unlink()

        def no_codes(folder):
            (folder / "trim_codes.txt").unlink()

        def stranger(folder):
            (folder / "post.log").write_text("code = 40\n")

        def twice(folder):
            (folder / "post.log").write_text("code = 37\ncode = 38\n")

        def garbled_code(folder):
            (folder / "post.log").write_text("code = 3x\n")

        def garbled_codes(folder):
            (folder / "trim_codes.txt").write_text("37\n")

        for change in (no_post, no_codes, stranger, twice, garbled_code, garbled_codes):
            with self.subTest(change.__name__):
                folder = temporary_folder(self) / "tt"
                write_trim(folder, (37, 38), 38)
                change(folder)
                with self.assertRaises(RunError):
                    kept_code(folder)


class Offsets(unittest.TestCase):
    def test_known_answer(self):
        folder = temporary_folder(self)
        write_offsets(folder, [-3.6949, 0.0666307, 2.5])
        self.assertEqual(offsets(folder, 3), [-3.6949, 0.0666307, 2.5])

    def test_bad_logs(self):
        def missing(log):
            log.unlink()

        def absent(log):
            log.write_text("lpavg = 1e-3\nError: simulation aborted\n")

        def garbled(log):
            log.write_text("vos_mv = -3.6x\n")

        def infinite(log):
            log.write_text("vos_mv = inf\n")

        for change in (missing, absent, garbled, infinite):
            with self.subTest(change.__name__):
                folder = temporary_folder(self)
                write_offsets(folder, [1.0, 2.0, 3.0])
                change(folder / "spec" / "offset" / "tt_sample_2" / "run.log")
                with self.assertRaises(RunError):
                    offsets(folder, 3)


class Performance(unittest.TestCase):
    def values(self, *pairs):
        folder = temporary_folder(self)
        lines = "".join(f"r,{where},{value},dB,schematic\n" for where, value in pairs)
        write_values(folder, HEADER + lines)
        return read_values(folder)

    def test_worst_both_orders(self):
        low_limit = {"min": 45}
        high_limit = {"max": -46}
        window = {"min": 0.97, "max": 1.03}
        for row, pairs, expected in (
            (low_limit, [("tt", 52.0), ("ss_hot", 47.0)], "ss_hot"),
            (high_limit, [("tt", -82.9), ("ff_cold", -80.6)], "ff_cold"),
            (window, [("tt", 1.004), ("ss_cold", 0.985)], "ss_cold"),
            (window, [("tt", 1.025), ("ss_cold", 0.985)], "tt"),
        ):
            for ordered in (pairs, pairs[::-1]):
                with self.subTest(row=row, ordered=ordered):
                    self.assertEqual(worst(row, self.values(*ordered)).where, expected)

    def test_limits(self):
        self.assertEqual(limit({"min": 0.97, "max": 1.03}), "0.97 to 1.03")
        self.assertEqual(limit({"min": 45}), "at least 45")
        self.assertEqual(limit({"max": -56, "stretch": True}), "at most -56 (stretch)")
        self.assertEqual(limit({"stretch": True}), "printed")

    def folder(self):
        folder = temporary_folder(self)
        write_netlists(folder)
        write_values(folder, HEADER + "f0,tt,1.004,MHz,schematic\nf0,ss_cold,0.985,MHz,schematic\n"
                     "f0,ff_cold,0.9998,MHz,schematic\n"
                     'offset,"tt, 3sigma of 40 samples",-13.8,mV,schematic\n'
                     'offset,"tt, 3sigma of 40 samples",10.6,mV,schematic\n')
        (folder / "coquad.toml").write_text(
            '[[spec]]\nname = "f0"\nfigure = "trim.f0_mhz"\nmin = 0.97\nmax = 1.03\nunit = "MHz"\n'
            '[[spec]]\nname = "offset"\nfigure = "offset.vos_mv"\nmin = -15\nmax = 15\nunit = "mV"\n'
            'samples = 40\nstatistic = "3sigma"\n'
            '[[spec]]\nname = "supply"\nfigure = "supply.idd_ma"\nmax = 0.7\nunit = "mA"\n')
        return folder

    def test_table(self):
        folder = self.folder()
        result = run_script("performance.py", folder, "--config", folder / "coquad.toml",
                            "-o", folder / "performance.rst")
        self.assertEqual(result.returncode, 0, result.stderr)
        text = (folder / "performance.rst").read_text()
        self.assertTrue(text.startswith(".. Generated by doc/plots/performance.py"))
        rows = text.split("   * - ")
        f0 = next(row for row in rows if row.startswith("``f0``"))
        cells = [line.strip().removeprefix("-").strip() for line in f0.splitlines()[1:] if line.strip()]
        self.assertEqual(cells, ["", "0.97 to 1.03", "0.985", "1.004", "1.004", "MHz", "ss_cold",
                                 "extracted core"])
        supply = next(row for row in rows if row.startswith("``supply``"))
        self.assertIn("not measured", supply)
        self.assertIn("-1.6", text)
        self.assertIn("12.2", text)
        self.assertIn("-13.8 and 10.6", text)

    def test_bad_run(self):
        folder = self.folder()
        (folder / "spec" / "values.csv").unlink()
        result = run_script("performance.py", folder, "--config", folder / "coquad.toml",
                            "-o", folder / "performance.rst")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse((folder / "performance.rst").exists())

        folder = self.folder()
        with open(folder / "spec" / "values.csv", "a") as values:
            values.write("thd,tt,-80,dB,schematic\n")
        result = run_script("performance.py", folder, "--config", folder / "coquad.toml",
                            "-o", folder / "performance.rst")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("thd", result.stderr)


class Responses(unittest.TestCase):
    def test_plot_and_missing_corner(self):
        folder = temporary_folder(self)
        write_netlists(folder)
        for corner in ("tt", "ss_hot", "ff_cold", "ss_cold"):
            write_trim(folder / "spec" / "trim" / corner, (37, 38), 38)
        output = folder / "responses.png"
        result = run_script("responses.py", folder, "-o", output)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(output.stat().st_size, 1000)

        output.unlink()
        (folder / "spec" / "trim" / "ff_cold" / "trim_high.txt").write_text("frequency in in\n1 x 0\n")
        result = run_script("responses.py", folder, "-o", output)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
