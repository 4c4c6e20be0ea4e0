#!/usr/bin/env python3
import argparse
import csv
import datetime
import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from model_bench import (GRID_POINTS, GRID_START_V, GRID_STEP_V, TARGET_HZ, nearest_code,  # noqa: E402
                         read_parameters, run_model, write_parameters)
from model_blocks import BlockError, table_conductance  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")

# threshold and MIM matching, from $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
NFET_LVT_VT_V_UM = 5.456e-3
MIM_AREA_UM = 4.7e-3

# the model's systematic terms, each set to its ideal value in turn
IDEAL = {
    "Z output resistance": {"z1_resistance_ohm": 1e15, "z2_resistance_ohm": 1e15},
    "X gain": {"x1_gain": 1.0, "x2_gain": 1.0},
    "Z copy ratio": {"z1_copy": 1.0, "z2_copy": 1.0},
    "X and copy lag": {name: 0.0 for name in ("x1_lag_s", "x1_lag_load_s_per_s", "x1_lag2_s2", "z1_copy_lag_s",
                                              "z1_copy_lag2_s2", "x2_lag_s", "x2_lag_load_s_per_s", "x2_lag2_s2",
                                              "z2_copy_lag_s", "z2_copy_lag2_s2")},
    "X node load": {"x1_conductance_s": 0.0, "x1_capacitance_f": 0.0, "x2_conductance_s": 0.0,
                    "x2_capacitance_f": 0.0},
    "Z node devices and wire": {"c1_wire_f": 0.0, "c1_device_f": 0.0, "c2_wire_f": 0.0, "c2_device_f": 0.0},
    "YB to YC coupling": {"coupling_f": 0.0},
}


def integrator_devices(index):
    """Width and length (um) of one triode half, and the MIM units on one side, of integrator 1 or 2."""
    text = (ROOT / "cells" / f"coquad_int{index}.spice").read_text()
    triode = re.search(r"^xr[pn]\s.*nfet_01v8_lvt\s.*\bw=(\S+)\s+l=(\S+)", text, re.M)
    units = re.findall(r"^xcp\d+\s+ZP\s+VSS\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text, re.M)
    if not triode or not units:
        raise BlockError(f"coquad_int{index}: no triode half or MIM unit found")
    return (float(triode.group(1)), float(triode.group(2))), [float(w) * float(l) for w, l in units]


def log_slope(parameters, table, vg):
    """d ln G / d VG (1/V) of a triode table at a gate voltage, from the model's own interpolation."""
    values = [parameters[f"{table}_s_{index:02d}"] for index in range(GRID_POINTS)]
    step = GRID_STEP_V / 100
    low, high = (table_conductance(values, GRID_START_V, GRID_STEP_V, vg + delta) for delta in (-step, step))
    return math.log(high / low) / (2 * step)


class Model:
    def __init__(self, work):
        self.work = Path(work)
        self.runs = 0

    def rows(self, parameters):
        self.runs += 1
        folder = self.work / f"run{self.runs}"
        folder.mkdir()
        path = folder / "params.txt"
        write_parameters(path, parameters)
        return run_model(folder, path)


def scaled(parameters, prefix, factor):
    return {name: value * factor if name.startswith(prefix) else value for name, value in parameters.items()}


def corner_budget(model, parameters):
    rows = model.rows(parameters)
    code = nearest_code(rows, TARGET_HZ)
    f0, q = rows[code][0], rows[code][1]
    below = 100 * (f0 / rows[code - 1][0] - 1) if code > 0 else math.nan
    above = 100 * (rows[code + 1][0] / f0 - 1) if code < 63 else math.nan
    result = {"code": code, "f0_error_pct": 100 * (f0 / TARGET_HZ - 1), "half_step_pct": max(below, above) / 2,
              "q": q}

    # random terms, one sigma, per side
    vg = parameters[f"dac_vg_{code:02d}"]
    devices = {index: integrator_devices(index) for index in (1, 2)}
    for index in (1, 2):
        width, length = devices[index][0]
        sigma_vt = NFET_LVT_VT_V_UM / math.sqrt(width * length) / math.sqrt(2)
        sigma_g = log_slope(parameters, f"g{index}", vg) * sigma_vt
        shifted = model.rows(scaled(parameters, f"g{index}_s_", 1 + sigma_g))
        result[f"r{index}_sigma_pct"] = 100 * sigma_g
        result[f"q_r{index}_pct"] = 100 * (shifted[code][1] / q - 1)
    sigma_ratio = math.hypot(*(MIM_AREA_UM / math.sqrt(sum(devices[index][1])) for index in (1, 2)))
    shifted = model.rows(dict(parameters, c1_mim_f=parameters["c1_mim_f"] * (1 + sigma_ratio)))
    result["c_ratio_sigma_pct"] = 100 * sigma_ratio
    result["q_c_pct"] = 100 * (shifted[code][1] / q - 1)

    # systematic terms at the same code
    for name, changes in IDEAL.items():
        ideal = model.rows(dict(parameters, **changes))
        result[f"f0 {name}"] = 100 * (f0 / ideal[code][0] - 1)
        result[f"q {name}"] = 100 * (q / ideal[code][1] - 1)
    return result


def mismatch_q(run):
    values = [float(row["value"]) for row in csv.DictReader(open(Path(run) / "spec" / "values.csv"))
              if row["row"] == "q_mismatch"]
    if len(values) < 2:
        raise BlockError(f"{run}: no q_mismatch samples in spec/values.csv")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return len(values), mean, sigma, min(values), max(values)


def cell(value, digits=2):
    return "n/a" if value != value else f"{value:+.{digits}f}"


def rst(results, samples, command, date):
    corners = list(results)
    lines = [f".. generated by model/budget.py ({command}, {date}), not edited by hand", "",
             ".. list-table:: f0 and Q terms of the model at the code nearest 1 MHz (%)", "   :header-rows: 1", "",
             "   * - Term", *[f"     - {corner}" for corner in corners]]

    def row(name, key, digits=2):
        lines.extend([f"   * - {name}", *[f"     - {cell(results[corner][key], digits)}" for corner in corners]])

    lines.extend(["   * - Code", *[f"     - {results[corner]['code']}" for corner in corners]])
    row("f0 of that code against 1 MHz", "f0_error_pct")
    row("half the larger f0 step there", "half_step_pct")
    for name in IDEAL:
        row(f"f0 from {name}", f"f0 {name}")
    for name in IDEAL:
        row(f"Q from {name}", f"q {name}")
    row("sigma of the R1 conductance, one side", "r1_sigma_pct", 3)
    row("Q from it", "q_r1_pct", 3)
    row("sigma of the R2 conductance, one side", "r2_sigma_pct", 3)
    row("Q from it", "q_r2_pct", 3)
    row("sigma of C1/C2, one side", "c_ratio_sigma_pct", 3)
    row("Q from it", "q_c_pct", 3)
    lines.append("")
    if samples:
        count, mean, sigma, low, high = samples
        lines.append(f"Q in {count} mismatch samples at tt ({samples_run}): mean {mean:.4f}, sigma {sigma:.4f}"
                     f" ({100 * sigma / mean:.2f} %), {low:.4f} to {high:.4f}.")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    global samples_run
    parser = argparse.ArgumentParser(description="f0 and Q terms after trim, from the model with measured parameters")
    parser.add_argument("--parameters", default="build/sweep", help="folder of CORNER.params files from make sweep")
    parser.add_argument("--samples", help="sign-off run folder whose spec/values.csv holds the q_mismatch samples")
    parser.add_argument("--rst", type=Path, help="write the table as RST")
    args = parser.parse_args(argv)

    results = {}
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as work:
        model = Model(work)
        for corner in CORNERS:
            path = ROOT / args.parameters / f"{corner}.params"
            if not path.is_file():
                raise BlockError(f"{path} is missing; run make sweep first")
            results[corner] = corner_budget(model, read_parameters(path))
    samples_run = args.samples
    samples = mismatch_q(args.samples) if args.samples else None
    command = "python3 model/budget.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text = rst(results, samples, command, datetime.date.today().isoformat())
    print(text)
    if args.rst:
        args.rst.write_text(text)


samples_run = None

if __name__ == "__main__":
    try:
        main()
    except (BlockError, OSError, KeyError, ValueError) as error:
        sys.exit(f"budget: error: {error}")
