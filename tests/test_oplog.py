import unittest
from pathlib import Path

from coquad_measure import MeasureError
from coquad_measure.oplog import operating_point_fallbacks

from test_measure import run_cli, temporary_file

CASES = Path(__file__).parent / "cases"


class Fallbacks(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(operating_point_fallbacks(CASES / "op_fallback.log"), 2)
        self.assertEqual(operating_point_fallbacks(CASES / "op_converged.log"), 0)

    def test_not_a_log(self):
        with self.assertRaises(MeasureError):
            operating_point_fallbacks(temporary_file(self, "run.log", "Error: no such file\n"))
        with self.assertRaises(MeasureError):
            operating_point_fallbacks(CASES / "missing.log")

    def test_command(self):
        result, figures = run_cli("op-check", CASES / "op_fallback.log", "--name", "dc_op_fallbacks")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["dc_op_fallbacks"], 2)
        result, _ = run_cli("op-check", CASES / "missing.log", "--name", "dc_op_fallbacks")
        self.assertEqual(result.returncode, 1)
