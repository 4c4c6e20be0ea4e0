import shutil
import subprocess
import unittest

import numpy as np

from coquad_measure import MeasureError, differential_loop_gain, loop_gain, phase_margin, read_wrdata

from test_measure import CASES, run_cli, temporary_folder, two_pole

VECTORS = ("vd1", "vs1", "vd2", "vs2", "iv2")


def admittance(f, own, crossed, sense, coupling, load, bridge=0.0, reverse=0.0):
    # Currents drawn by the network from (S_p, D_p, S_n, D_n). Each side has Yi
    # at S, Yo at D and a bridge from S to D, the two S nodes are coupled, and
    # each D gives out own v(S) of its side less crossed v(S) of the other.
    # reverse is a transconductance from D back into S.
    y = np.zeros((len(f), 4, 4), complex)
    for sense_node, drive_node, other in ((0, 1, 2), (2, 3, 0)):
        y[:, sense_node, sense_node] += sense + coupling + bridge
        y[:, sense_node, other] -= coupling
        y[:, sense_node, drive_node] += reverse - bridge
        y[:, drive_node, drive_node] += load + bridge
        y[:, drive_node, sense_node] += own - bridge
        y[:, drive_node, other] -= crossed
    return y


def tian(y_ss, y_sd, y_ds, y_dd):
    # Tian's T of a two-port opened by vtian S D, from its admittances
    return (y_ds - y_sd) / (y_ss + y_dd + 2 * y_sd)


def pair_runs(y, drive_n=(-1.0, -1.0), polarity_n=(1, 1)):
    # Nodal equations with the probes vt_p s_p d_p, it_p 0 d_p, vt_n s_n d_n and
    # it_n 0 d_n, unknowns v(S_p), v(D_p), v(S_n), v(D_n), i(vt_p), i(vt_n). The
    # p probes are driven at 1, the n probes at drive_n (tv, ti) times that, and
    # a polarity of -1 turns vt_n or it_n round in the netlist.
    #   node S:  Y v + i(vt) = 0
    #   node D:  Y v - i(vt) = ti
    #   vt:      v(S) - v(D) = tv
    sides = (
        ("p", 0, 1, 4, (1.0, 1.0), (1, 1)),
        ("n", 2, 3, 5, drive_n, polarity_n),
    )
    record = {}
    for run, (tv, ti) in ((1, (1.0, 0.0)), (2, (0.0, 1.0))):
        values = []
        for admittances in y:
            matrix = np.zeros((6, 6), complex)
            rhs = np.zeros(6, complex)
            matrix[:4, :4] = admittances
            for _, sense_node, drive_node, column, drive, (voltage, current) in sides:
                matrix[sense_node, column] += voltage
                matrix[drive_node, column] -= voltage
                rhs[drive_node] += current * drive[1] * ti
                matrix[column, sense_node] = voltage
                matrix[column, drive_node] = -voltage
                rhs[column] = drive[0] * tv
            values.append(np.linalg.solve(matrix, rhs))
        values = np.array(values).T
        for side, sense_node, drive_node, column, _, _ in sides:
            record[f"vd{run}{side}"] = values[drive_node]
            record[f"vs{run}{side}"] = values[sense_node]
            record[f"iv{run}{side}"] = values[column]
    return record


def pairs(record):
    return [(record[f"{name}p"], record[f"{name}n"]) for name in VECTORS]


class DifferentialLoop(unittest.TestCase):
    f = np.logspace(0, 9, 181)
    s = 2j * np.pi * f

    def network(self, own, crossed, bridge=0.0, reverse=0.0):
        sense = 8e-5 + self.s * 0.5e-12
        coupling = self.s * 0.2e-12
        load = 2e-5 + self.s * 0.1e-12
        y = admittance(self.f, own, crossed, sense, coupling, load, bridge, reverse)

        # Differential-mode half circuit: each n node at minus its twin doubles
        # the coupling and turns the crossed transconductance into an own one.
        # In common mode the coupling carries nothing and crossed subtracts.
        differential = tian(sense + 2 * coupling + bridge, reverse - bridge, own + crossed - bridge, load + bridge)
        common = tian(sense + bridge, reverse - bridge, own - crossed - bridge, load + bridge)
        return y, differential, common

    def test_against_half_circuit(self):
        first_pole = 1 / (1 + self.s / (2 * np.pi * 1e5))
        for bridge, reverse in ((0.0, 0.0), (self.s * 0.05e-12, 1e-6 + self.s * 5e-15)):
            with self.subTest(bridge=bool(np.any(bridge)), reverse=bool(np.any(reverse))):
                y, known, common = self.network(1e-2 * first_pole, 0.6e-2 * first_pole, bridge, reverse)
                loop = differential_loop_gain(*pairs(pair_runs(y)))
                for frequency in (1e3, 1e5, 1e6, 1e7, 1e8):
                    k = np.argmin(np.abs(self.f - frequency))
                    self.assertLess(abs(loop[k] / known[k] - 1), 1e-6, f"{frequency:.0e} Hz")
                self.assertLess(np.max(np.abs(loop / known - 1)), 1e-6)

                # up to the crossing, the common-mode loop is less than half the differential one
                inside = np.abs(known) > 1
                self.assertTrue(np.all(np.abs(common[inside]) < 0.5 * np.abs(known[inside])))
        self.assertGreater(known[0].real, 100)

    def test_margin(self):
        sense = 8e-5 + self.s * 0.5e-12
        load = 2e-5 + self.s * 0.1e-12
        coupling = self.s * 0.2e-12
        for pm in (45, 60, 75):
            with self.subTest(pm=pm):
                total = two_pole(self.f, 10e6, pm) * (sense + load + 2 * coupling)
                y, _, common = self.network(0.6 * total, 0.4 * total)
                margin = phase_margin(self.f, differential_loop_gain(*pairs(pair_runs(y))))
                self.assertAlmostEqual(margin.pm, pm, delta=0.05)
                self.assertAlmostEqual(margin.ugf / 10e6, 1, delta=0.001)
                self.assertNotAlmostEqual(phase_margin(self.f, common).ugf / 10e6, 1, delta=0.5)

    def test_wrong_drive(self):
        y, known, _ = self.network(1e-2 / (1 + self.s / (2 * np.pi * 1e5)), 0.6e-2, self.s * 0.05e-12, 1e-6)
        cases = {
            "vt_n reversed": {"polarity_n": (-1, 1)},
            "vt_n reversed, driven at +1": {"polarity_n": (-1, 1), "drive_n": (1.0, -1.0)},
            "it_n reversed": {"polarity_n": (1, -1)},
            "vt_n in phase": {"drive_n": (1.0, -1.0)},
            "it_n in phase": {"drive_n": (-1.0, 1.0)},
            "vt_n undriven": {"drive_n": (0.0, -1.0)},
            "it_n undriven": {"drive_n": (-1.0, 0.0)},
        }
        for case, arguments in cases.items():
            with self.subTest(case=case):
                record = pair_runs(y, **arguments)
                with self.assertRaisesRegex(MeasureError, "reversed"):
                    differential_loop_gain(*pairs(record))

                # taken at face value, the half differences miss the loop or are refused
                halves = [(p - n) / 2 for p, n in pairs(record)]
                try:
                    with np.errstate(divide="ignore", invalid="ignore"):
                        wrong = loop_gain(*halves)
                except MeasureError:
                    continue
                self.assertFalse(np.allclose(wrong, known, rtol=0.01, atol=0))

    def test_factor_of_two(self):
        y, known, _ = self.network(1e-2 / (1 + self.s / (2 * np.pi * 1e5)), 0.6e-2)
        record = pair_runs(y)

        # whole differences inject 2 V, which the probe check refuses
        whole = [p - n for p, n in pairs(record)]
        with self.assertRaisesRegex(MeasureError, "not 1"):
            loop_gain(*whole)

        # 1 in place of 2 in the current ratio misses T by far more than the tolerance above
        vd1, vs1, _, _, iv2 = whole
        tv = -vd1 / vs1
        ti = -(iv2 + 1) / iv2
        self.assertGreater(np.max(np.abs((tv * ti - 1) / (tv + ti + 2) / known - 1)), 0.1)

        # the p pin opened alone, the n pin closed
        alone = pair_runs(y, drive_n=(0.0, 0.0))
        one_pin = loop_gain(*(alone[f"{name}p"] for name in VECTORS))
        self.assertGreater(np.max(np.abs(one_pin / known - 1)), 0.1)


class DeckOfIdealElements(unittest.TestCase):
    """The bench's lines for a differential loop, run by ngspice on a network with a known loop gain."""

    def test_deck(self):
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is needed to run tests/cases/loop_differential.sp")
        folder = temporary_folder(self)
        result = subprocess.run(
            [ngspice, "-b", str(CASES / "loop_differential.sp")],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=120,
        )
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        table = read_wrdata(folder / "loop_x1")
        self.assertEqual(table.names, ["frequency", *(f"{name}{side}" for name in VECTORS for side in "pn")])

        # element values of the deck
        f = table.scale
        s = 2j * np.pi * f
        stage = 0.3e-3 / (1 / 100e3 + s * 20e-12)
        sense = 1 / 10e3 + s * 0.3e-12
        load = 1 / 5e3 + s * 0.5e-12
        known = (1e-3 + 0.8e-3) * stage / (sense + 2 * s * 0.2e-12 + load)
        common = (1e-3 - 0.8e-3) * stage / (sense + load)

        loop = differential_loop_gain(*((table[f"{name}p"], table[f"{name}n"]) for name in VECTORS))
        self.assertLess(np.max(np.abs(loop / known - 1)), 1e-5)
        self.assertTrue(np.all(np.abs(common) < 0.5 * np.abs(known)))

        margin = phase_margin(f, known)
        self.assertAlmostEqual(margin.pm, 71.5, delta=0.1)
        result, figures = run_cli("loop", folder / "loop_x1", "--differential", "--name", "pm_x_deg")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["pm_x_deg"], margin.pm, delta=0.01)
        self.assertAlmostEqual(figures["pm_x_deg_loop_x1_ugf_mhz"], margin.ugf / 1e6, delta=1e-3)


class DifferentialCommandLine(unittest.TestCase):
    def test_worst(self):
        files = [CASES / "loop_pair_pm50.txt", CASES / "loop_pair_pm65.txt"]
        for order in (files, files[::-1]):
            with self.subTest(first=order[0].stem):
                result, figures = run_cli("loop", *order, "--differential", "--name", "pm_x_deg")
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figures["pm_x_deg"], 50, delta=0.05)
                self.assertAlmostEqual(figures["pm_x_deg_loop_pair_pm65_pm_deg"], 65, delta=0.05)
                self.assertAlmostEqual(figures["pm_x_deg_loop_pair_pm50_ugf_mhz"], 20, delta=0.02)
                self.assertAlmostEqual(figures["pm_x_deg_loop_pair_pm65_ugf_mhz"], 8, delta=0.008)

    def test_errors(self):
        cases = {
            "in phase": (CASES / "loop_pair_in_phase.txt", "--differential"),
            "single-ended file": (CASES / "loop_pm60.txt", "--differential"),
            "pair without the option": (CASES / "loop_pair_pm50.txt",),
            "missing file": (CASES / "no_such_file.txt", "--differential"),
            "garbled line": (CASES / "garbled.txt", "--differential"),
        }
        for case, args in cases.items():
            with self.subTest(case=case):
                result, _ = run_cli("loop", *args, "--name", "pm_x_deg")
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn("coquad_measure: error:", result.stderr)


if __name__ == "__main__":
    unittest.main()
