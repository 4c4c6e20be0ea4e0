import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "measure"))
sys.path.insert(0, str(HERE.parent / "model"))

from model_bench import conveyor_transfer, nearest_code, run_model, worst_error  # noqa: E402
from model_blocks import (  # noqa: E402
    BlockError,
    cell,
    conductance_table,
    node_capacitance,
    spice_number,
    subcircuits,
    table_conductance,
    triode_halves,
)

UNIT = (24.85, 24.85)


def temporary_folder(test):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    return Path(folder.name)


class NetlistTest(unittest.TestCase):
    def setUp(self):
        self.cells = subcircuits(CASES / "model_netlist.spice")

    def test_numbers(self):
        self.assertAlmostEqual(spice_number("30f") / 30e-15, 1.0, places=12)
        self.assertAlmostEqual(spice_number("2.5MEG") / 2.5e6, 1.0, places=12)
        self.assertAlmostEqual(spice_number("0.002p") / 2e-15, 1.0, places=12)
        self.assertEqual(spice_number("4.2"), 4.2)
        with self.assertRaises(BlockError):
            spice_number("3o0f")

    def test_capacitance_on_z_node(self):
        # four units on ZP, one across a continuation; ZN to ZP counts twice
        units, other = node_capacitance(cell(self.cells, "coquad_int1")[1], "ZP", "ZN")
        self.assertEqual(units, {UNIT: 4})
        self.assertAlmostEqual(other / 1e-15, 30 + 2 * 5 + 2, places=9)

    def test_capacitance_on_top_node(self):
        units, other = node_capacitance(cell(self.cells, "coquad")[1], "z1p", "z1n")
        self.assertEqual(units, {})
        self.assertAlmostEqual(other / 1e-15, 30, places=9)

    def test_triode_halves_renamed(self):
        halves = triode_halves(self.cells, "coquad_int1", "1")
        self.assertEqual(len(halves), 2)
        self.assertTrue(halves[0].startswith("xr10 mid1 vg xp1 0 sky130_fd_pr__nfet_01v8_lvt "))
        self.assertTrue(halves[1].startswith("xr11 xn1 vg mid1 0 sky130_fd_pr__nfet_01v8_lvt "))
        self.assertIn("l=2.73", halves[0])

    def test_one_half_fails(self):
        with self.assertRaises(BlockError):
            triode_halves(subcircuits(CASES / "model_one_half.spice"), "coquad_int2", "2")

    def test_garbled_value_fails(self):
        cells = subcircuits(CASES / "model_garbled.spice")
        with self.assertRaises(BlockError):
            node_capacitance(cell(cells, "coquad_int1")[1], "ZP", "ZN")

    def test_missing_file_and_cell_fail(self):
        with self.assertRaises(BlockError):
            subcircuits(CASES / "model_no_such_file.spice")
        with self.assertRaises(BlockError):
            cell(self.cells, "coquad_int2")

    def test_unclosed_subcircuit_fails(self):
        path = temporary_folder(self) / "open.spice"
        path.write_text(".subckt coquad_int1 XP XN\nCw1 XP 0 1f\n")
        with self.assertRaises(BlockError):
            subcircuits(path)


class TriodeTableTest(unittest.TestCase):
    def test_exponential_is_exact(self):
        # log-linear interpolation reproduces a weak-inversion exponential exactly
        vg = np.round(np.arange(0.9, 1.7001, 0.002), 6)
        g = 1e-6 * np.exp((vg - 1.0) / 0.05)
        table = conductance_table(vg, g, 0.95, 0.01, 71)
        self.assertAlmostEqual(table[5] / (1e-6 * math.exp(0.0)), 1.0, places=9)
        self.assertAlmostEqual(table_conductance(table, 0.95, 0.01, 1.2345) / (1e-6 * math.exp(0.2345 / 0.05)), 1.0, places=6)

    def test_strong_inversion_between_points(self):
        vg = np.round(np.arange(0.9, 1.7001, 0.002), 6)
        g = 50e-6 * (vg - 0.8)
        table = conductance_table(vg, g, 0.95, 0.01, 71)
        self.assertAlmostEqual(table[35] / (50e-6 * 0.5), 1.0, places=9)
        # halfway between points, within 0.01 % of the line
        self.assertAlmostEqual(table_conductance(table, 0.95, 0.01, 1.305) / (50e-6 * 0.505), 1.0, places=4)

    def test_short_sweep_fails(self):
        vg = np.arange(1.0, 1.7, 0.002)
        with self.assertRaises(BlockError):
            conductance_table(vg, 1e-5 * np.ones_like(vg), 0.95, 0.01, 71)

    def test_bad_conductance_fails(self):
        vg = np.arange(0.9, 1.7, 0.002)
        g = 1e-5 * np.ones_like(vg)
        g[100] = 0.0
        with self.assertRaises(BlockError):
            conductance_table(vg, g, 0.95, 0.01, 71)
        with self.assertRaises(BlockError):
            conductance_table(vg[::-1], 1e-5 * np.ones_like(vg), 0.95, 0.01, 71)


class ConveyorFitTest(unittest.TestCase):
    KNOWN = {"gain": 0.996, "lag_s": 16e-9, "lag_load_s_per_s": 1.2e-4, "lag2_s2": 1.2e-16, "copy": 0.987,
             "conductance_s": 0.2e-6, "capacitance_f": 0.7e-12, "copy_lag_s": 20e-9, "copy_lag2_s2": 4e-17}

    def responses(self, conductances, known):
        frequency = 10 ** np.arange(4, 7.3, 1 / 40)
        s = 2j * np.pi * frequency
        gains, transfers = [], []
        for g in conductances:
            gains.append(known["gain"] / (1 + s * (known["lag_s"] + known["lag_load_s_per_s"] * g) + s * s * known["lag2_s2"]))
            transfers.append(known["copy"] * (2 * g + known["conductance_s"] + s * known["capacitance_f"])
                             / (1 + s * known["copy_lag_s"] + s * s * known["copy_lag2_s2"]))
        return frequency, gains, transfers

    def test_known_conveyor(self):
        conductances = (1 / 56e3, 1 / 29e3)
        values, worst = conveyor_transfer(*self.responses(conductances, self.KNOWN), conductances)
        self.assertLess(worst, 1e-9)
        for name, expected in self.KNOWN.items():
            self.assertAlmostEqual(values[name] / expected, 1.0, places=5, msg=name)

    def test_one_conductance_fails(self):
        conductances = (1 / 40e3, 1 / 40e3)
        with self.assertRaises(BlockError):
            conveyor_transfer(*self.responses(conductances, self.KNOWN), conductances)

    def test_wrong_form_fails(self):
        # a Z transfer with a notch at 1 MHz is refused, not fitted
        conductances = (1 / 56e3, 1 / 29e3)
        frequency, gains, transfers = self.responses(conductances, self.KNOWN)
        x = 1j * frequency / 1e6
        extra = (1 + x * x) / (1 + x + x * x)
        with self.assertRaises(BlockError):
            conveyor_transfer(frequency, gains, [t * extra for t in transfers], conductances)


class ChoiceTest(unittest.TestCase):
    def test_nearest_code_both_orders(self):
        self.assertEqual(nearest_code({10: (0.98e6,), 11: (1.03e6,)}), 10)
        self.assertEqual(nearest_code({10: (0.97e6,), 11: (1.02e6,)}), 11)
        self.assertEqual(nearest_code({11: (1.02e6,), 10: (0.97e6,)}), 11)
        self.assertEqual(nearest_code({10: (0.99e6,), 11: (1.01e6,)}), 10)

    def test_worst_error_both_orders(self):
        self.assertAlmostEqual(worst_error([(1.015, 1.0), (0.98, 1.0)]), 2.0)
        self.assertAlmostEqual(worst_error([(0.98, 1.0), (1.015, 1.0)]), 2.0)
        self.assertAlmostEqual(worst_error([(1.0, 1.02)]), 100 * (1 / 1.02 - 1) * -1)
        with self.assertRaises(BlockError):
            worst_error([])


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed")
class ModelTest(unittest.TestCase):
    """The SystemVerilog model on an ideal biquad: unity gains, no lag, no coupling."""

    R = 45e3

    def parameters(self):
        values = {
            "ibias_a": 10e-6, "dac_a": 1e-6,
            "x1_gain": 1.0, "x1_lag_s": 0.0, "x1_lag_load_s_per_s": 0.0, "x1_lag2_s2": 0.0,
            "z1_copy": 1.0, "z1_copy_lag_s": 0.0, "z1_copy_lag2_s2": 0.0,
            "x1_conductance_s": 0.0, "x1_capacitance_f": 0.0,
            "x2_gain": 1.0, "x2_lag_s": 0.0, "x2_lag_load_s_per_s": 0.0, "x2_lag2_s2": 0.0,
            "z2_copy": 1.0, "z2_copy_lag_s": 0.0, "z2_copy_lag2_s2": 0.0,
            "x2_conductance_s": 0.0, "x2_capacitance_f": 0.0,
            "z1_resistance_ohm": 1e15, "c1_mim_f": 4e-12, "c1_wire_f": 0.5e-12, "c1_device_f": 0.5e-12,
            "z2_resistance_ohm": 1e15, "c2_mim_f": 10e-12, "c2_wire_f": 0.0, "c2_device_f": 0.0,
            "coupling_f": 0.0, "z1_offset_a": 1e-9, "z2_offset_a": 0.0,
            "lp_buffer_offset_v": 0.0, "int1_a": 100e-6, "int2_a": 100e-6, "buffer_a": 10e-6,
            "lp_buffer_a": 10e-6,
        }
        for code in range(64):
            values[f"dac_vg_{code:02d}"] = 1.0 + code * 0.01
        for index in range(71):
            values[f"g1_s_{index:02d}"] = 1 / self.R
            values[f"g2_s_{index:02d}"] = 1 / self.R
        return values

    def run_with(self, values):
        folder = temporary_folder(self)
        path = folder / "model_params.txt"
        path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))
        return run_model(folder, path)

    def test_ideal_biquad(self):
        rows = self.run_with(self.parameters())
        f0 = 2 / math.sqrt(self.R * self.R * 5e-12 * 10e-12) / (2 * math.pi)
        for code in (0, 32, 63):
            model_f0, q, offset, supply = rows[code]
            self.assertAlmostEqual(model_f0 / f0, 1.0, places=6)
            self.assertAlmostEqual(q, math.sqrt(0.5), places=6)
            # the first Z offset current through R1/2
            self.assertAlmostEqual(offset / (1e-9 * self.R / 2), 1.0, places=4)
            self.assertAlmostEqual(supply / (200e-6 + 2 * 10e-6 + 10e-6 + 1e-6 + 10e-6), 1.0, places=9)

    def test_resistance_follows_gate_voltage(self):
        values = self.parameters()
        for index in range(71):
            values[f"g1_s_{index:02d}"] = (1 + index) / self.R
            values[f"g2_s_{index:02d}"] = (1 + index) / self.R
        rows = self.run_with(values)
        # code 5 puts VG at 1.05 V, grid point 10, where R is R/11
        self.assertAlmostEqual(rows[5][0] / (11 * 2 / math.sqrt(self.R**2 * 50e-24) / (2 * math.pi)), 1.0, places=6)

    def test_missing_parameter_fails(self):
        values = self.parameters()
        del values["coupling_f"]
        with self.assertRaises(BlockError):
            self.run_with(values)

    def test_unknown_parameter_fails(self):
        values = self.parameters()
        values["c3_mim_f"] = 1e-12
        del values["c2_wire_f"]
        with self.assertRaises(BlockError):
            self.run_with(values)


if __name__ == "__main__":
    unittest.main()
