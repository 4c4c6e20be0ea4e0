#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

from coquad_measure import MeasureError, fit_biquad, read_wrdata  # noqa: E402
from model_blocks import (  # noqa: E402
    BlockError,
    at,
    cell,
    conductance_table,
    table_conductance,
    node_capacitance,
    read_echoes,
    subcircuits,
    triode_halves,
)

DECKS = ROOT / "model" / "decks"
MODEL_SOURCES = [ROOT / "model" / "coquad_model.sv", ROOT / "model" / "coquad_model_tb.sv"]
TARGET_HZ = 1e6
PROBE_HZ = 1e6
LOW_HZ = 1e4
FIT_LOW_HZ = 2e5
FIT_HIGH_HZ = 2.5e6
FIT_LIMIT = 0.02
COMPARED_CODES = (16, 48)
CHARACTERISED_CODES = (16, 32, 48)
CUT_ABOVE_PEAK = 2.5
GRID_START_V = 0.95
GRID_STEP_V = 0.01
GRID_POINTS = 71
TABLE_LIMIT = 0.005
FAILURES = re.compile(r"\berror\b|abort|timestep too small|singular matrix|no such vector", re.IGNORECASE)
MAX_JOBS = 2


class Corner:
    def __init__(self):
        names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "IBIAS")
        missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BlockError(f"not run by signoff: {' '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.ibias = float(os.environ["SIGNOFF_IBIAS"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)


def render(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9]+@", text)))
    if left:
        raise BlockError(f"{template}: no value for {' '.join(left)}")
    return text


def simulate(folder, name, text):
    """Run one deck in the run folder; the log, or an error for any failure."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    output = log.read_text() if log.exists() else ""
    if result.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    for line in output.splitlines():
        if FAILURES.search(line):
            raise BlockError(f"{deck}: {line.strip()}")
    return output


def run_dac(corner, values):
    log = simulate(corner.folder, "dac", render("dac.sp", values))
    taps = {}
    for line in log.splitlines():
        match = re.match(r"^dac_vg (\d+) (\S+)$", line.strip())
        if match:
            taps[int(match.group(1))] = float(match.group(2))
    if sorted(taps) != list(range(64)):
        raise BlockError(f"{corner.folder / 'dac.log'}: {len(taps)} of 64 taps")
    taps = np.array([taps[code] for code in range(64)])
    if np.any(np.diff(taps) <= 0):
        raise BlockError("dac: the taps do not rise with the code")
    echoes = read_echoes(log, "dac_")
    for name in ("dac_vcm_v", "dac_idd_a", "dac_iref_a"):
        if name not in echoes:
            raise BlockError(f"dac: no {name} in the log")
    return taps, echoes


def differential_caps(lines, node):
    partner = node[:-1] + ("n" if node[-1].lower() == "p" else "p")
    return node_capacitance(lines, node, partner)


def read_netlist(corner):
    """Triode halves and the capacitance on the Z and X nodes that the netlists give."""
    cells = subcircuits(corner.netlist)
    top = subcircuits(ROOT / "cells" / "coquad.spice")
    _, top_lines = cell(top, "coquad")
    netlist = {"r1": triode_halves(cells, "coquad_int1", "1"), "r2": triode_halves(cells, "coquad_int2", "2")}
    for index, name in ((1, "coquad_int1"), (2, "coquad_int2")):
        units, wire = differential_caps(cell(cells, name)[1], "ZP")
        if not units:
            raise BlockError(f"{name}: no MIM unit on ZP")
        _, outside = differential_caps(top_lines, f"z{index}p")
        netlist[f"z{index}_units"] = units
        netlist[f"z{index}_wire_inside"] = wire
        netlist[f"z{index}_wire_outside"] = outside
    _, netlist["x1_wire_outside"] = differential_caps(top_lines, "x1p")
    return netlist


def conveyor_values(taps, vcm, sizes):
    mim = []
    currents = []
    for index, (width, length) in enumerate(sizes):
        mim.append(f"xmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
        mim.append(f"vmim{index} mim{index} 0 dc {vcm:.6g} ac 1")
        currents.append(f"let mim{index} = -i(vmim{index})")
    names = " ".join(f"mim{index}" for index in range(len(sizes)))
    run = "\n".join(["ac lin 1 1meg 1meg"] + currents + [f"wrdata conveyor_mim {names}", "destroy all"])
    return {
        "VCM": f"{vcm:.6g}",
        "VG": f"{taps[32]:.6g}",
        "VGLOW": f"{taps[COMPARED_CODES[0]]:.6g}",
        "VGHIGH": f"{taps[COMPARED_CODES[1]]:.6g}",
        "MIM": "\n".join(mim),
        "MIMRUN": run,
    }


def least_squares(columns, target):
    """Real solution of a complex linear system, each row weighted to relative error."""
    matrix = np.stack(columns, axis=1) / np.abs(target)[:, None]
    right = target / np.abs(target)
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(stacked, axis=0)
    if np.any(scale == 0):
        raise BlockError("conveyor fit: a term of the form has no data")
    solution, _, rank, _ = np.linalg.lstsq(stacked / scale, np.concatenate([right.real, right.imag]), rcond=None)
    if rank < len(columns):
        raise BlockError("conveyor fit: the responses do not determine the form")
    return solution / scale


def conveyor_transfer(frequency, gains, transfers, conductances):
    """X gain and Z transfer of one conveyor, fitted between FIT_LOW_HZ and FIT_HIGH_HZ at
    two triode conductances G:

        X/Y = gain / (1 + s (lag + lag_load G) + s^2 lag2)
        Z/X = copy (2 G + Gx + s Cx) / (1 + s copy_lag + s^2 copy_lag2)

    Both are linear in their coefficients once multiplied by their denominators.
    """
    band = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if np.count_nonzero(band) < 8:
        raise BlockError(f"conveyor fit: {np.count_nonzero(band)} points between {FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz")
    s = 2j * np.pi * frequency[band]
    one = np.ones_like(s)
    x_columns, x_target, z_columns, z_target = [], [], [], []
    for gain, transfer, g in zip(gains, transfers, conductances):
        x, z = gain[band], transfer[band]
        x_columns.append([one, -s * x, -s * x * g, -s * s * x])
        x_target.append(x)
        z_columns.append([2 * g * one, one, s, -s * z, -s * s * z])
        z_target.append(z)
    x_fit = least_squares([np.concatenate(parts) for parts in zip(*x_columns)], np.concatenate(x_target))
    z_fit = least_squares([np.concatenate(parts) for parts in zip(*z_columns)], np.concatenate(z_target))
    values = {
        "gain": x_fit[0], "lag_s": x_fit[1], "lag_load_s_per_s": x_fit[2], "lag2_s2": x_fit[3],
        "copy": z_fit[0], "conductance_s": z_fit[1] / z_fit[0], "capacitance_f": z_fit[2] / z_fit[0],
        "copy_lag_s": z_fit[3], "copy_lag2_s2": z_fit[4],
    }

    worst = 0.0
    for gain, transfer, g in zip(gains, transfers, conductances):
        x_model = values["gain"] / (1 + s * (values["lag_s"] + values["lag_load_s_per_s"] * g) + s * s * values["lag2_s2"])
        z_model = values["copy"] * (2 * g + values["conductance_s"] + s * values["capacitance_f"]) / (
            1 + s * values["copy_lag_s"] + s * s * values["copy_lag2_s2"])
        worst = max(worst, np.max(np.abs(x_model / gain[band] - 1)), np.max(np.abs(z_model / transfer[band] - 1)))
    if worst > FIT_LIMIT:
        raise BlockError(f"conveyor fit: the form misses the responses by {100 * worst:.2f} %")
    return {name: float(value) for name, value in values.items()}, float(worst)


def extract(corner, taps, dac, triode, conveyor_log, netlist):
    folder = corner.folder
    omega = 2 * np.pi * PROBE_HZ
    parameters = {"ibias_a": corner.ibias, "dac_a": dac["dac_idd_a"]}
    report = {"vcm_v": dac["dac_vcm_v"], "vref_current_ua": dac["dac_iref_a"] * 1e6}

    # triode pairs
    vg, g1, g2 = triode.scale, triode["g1"], triode["g2"]
    tables = {}
    for name, measured in (("g1", g1), ("g2", g2)):
        tables[name] = conductance_table(vg, measured, GRID_START_V, GRID_STEP_V, GRID_POINTS)
        # the grid must give the swept conductance at every tap, as the model reads it
        misses = [table_conductance(tables[name], GRID_START_V, GRID_STEP_V, tap) / np.interp(tap, vg, measured) - 1
                  for tap in taps]
        worst = float(np.max(np.abs(misses)))
        if worst > TABLE_LIMIT:
            raise BlockError(f"{name}: the grid misses the sweep by {100 * worst:.3f} % at a tap")
        report[f"{name}_table_error_pct"] = 100 * worst
        for code in CHARACTERISED_CODES:
            report[f"r{name[1]}_kohm_code{code}"] = 1e-3 / float(np.interp(taps[code], vg, measured))

    # conveyors at the two gate voltages
    sides = [read_wrdata(folder / f"conveyor_y{side}") for side in (1, 2)]
    frequency = sides[0].scale
    g_sides = {
        1: [float(np.interp(taps[code], vg, g1)) for code in COMPARED_CODES],
        2: [float(np.interp(taps[code], vg, g2)) for code in COMPARED_CODES],
    }
    first, first_error = conveyor_transfer(
        frequency, [-table["x1"] / table["yb1"] for table in sides],
        [table["z1"] / table["x1"] for table in sides], g_sides[1])
    second, second_error = conveyor_transfer(
        frequency, [table["x2"] / table["ya2"] for table in sides],
        [table["z2"] / table["x2"] for table in sides], g_sides[2])
    report["conveyor1_fit_error_pct"] = 100 * first_error
    report["conveyor2_fit_error_pct"] = 100 * second_error

    # node admittances, per side
    table = sides[0]
    outputs = read_wrdata(folder / "conveyor_z")
    feedback = read_wrdata(folder / "conveyor_yc")
    mim = read_wrdata(folder / "conveyor_mim")

    def capacitance(values, reference, data=table):
        return float(at(data.scale, values / reference, PROBE_HZ).imag / omega)

    buffer_f = capacitance(table["bufi"], table["bufy"])
    coupling_f = capacitance(table["if1"], table["yb1"])
    yb_f = capacitance(table["ib1"], table["yb1"]) - coupling_f
    yc_f = capacitance(feedback["ic1"], feedback["yc1"], feedback) - coupling_f
    ya2_f = capacitance(table["ia2"], table["ya2"])
    z1_f = capacitance(outputs["iz1"], outputs["vz1"], outputs)
    z2_f = capacitance(outputs["iz2"], outputs["vz2"], outputs)
    z1_g = float(at(outputs.scale, outputs["iz1"] / outputs["vz1"], LOW_HZ).real)
    z2_g = float(at(outputs.scale, outputs["iz2"] / outputs["vz2"], LOW_HZ).real)
    if z1_g <= 0 or z2_g <= 0:
        raise BlockError("conveyor: a Z output conductance is not positive")
    unit_f = {}
    sizes = sorted(set(netlist["z1_units"]) | set(netlist["z2_units"]))
    for index, size in enumerate(sizes):
        unit_f[size] = float(at(mim.scale, mim[f"mim{index}"], PROBE_HZ).imag / omega)

    totals = {
        1: z1_f + yb_f + ya2_f + buffer_f + netlist["z1_wire_outside"],
        2: z2_f + yc_f + buffer_f + netlist["z2_wire_outside"],
    }
    for index in (1, 2):
        mim_f = sum(count * unit_f[size] for size, count in netlist[f"z{index}_units"].items())
        wire_f = netlist[f"z{index}_wire_inside"] + netlist[f"z{index}_wire_outside"]
        parameters[f"c{index}_mim_f"] = mim_f
        parameters[f"c{index}_wire_f"] = wire_f
        parameters[f"c{index}_device_f"] = totals[index] - mim_f - wire_f

    for prefix, values in (("x1", first), ("x2", second)):
        index = prefix[1]
        parameters[f"{prefix}_gain"] = values["gain"]
        parameters[f"{prefix}_lag_s"] = values["lag_s"]
        parameters[f"{prefix}_lag_load_s_per_s"] = values["lag_load_s_per_s"]
        parameters[f"{prefix}_lag2_s2"] = values["lag2_s2"]
        parameters[f"z{index}_copy"] = values["copy"]
        parameters[f"z{index}_copy_lag_s"] = values["copy_lag_s"]
        parameters[f"z{index}_copy_lag2_s2"] = values["copy_lag2_s2"]
        parameters[f"{prefix}_conductance_s"] = values["conductance_s"]
        parameters[f"{prefix}_capacitance_f"] = values["capacitance_f"]
    # the filter hangs the high-pass buffer and the wire on X1, whose current Z1 copies
    parameters["x1_capacitance_f"] += buffer_f + netlist["x1_wire_outside"]
    parameters["z1_resistance_ohm"] = 1 / z1_g
    parameters["z2_resistance_ohm"] = 1 / z2_g
    parameters["coupling_f"] = coupling_f

    # offsets and currents
    blocks = read_echoes(conveyor_log, "block_")
    needed = ("block_idd_int1_a", "block_idd_int2_a", "block_idd_obuf_bp_a", "block_idd_obuf_lp_a",
              "block_z1_offset_a", "block_z2_offset_a", "block_lpbuf_offset_v")
    missing = [name for name in needed if name not in blocks]
    if missing:
        raise BlockError(f"conveyor: no {' '.join(missing)} in the log")
    parameters["z1_offset_a"] = blocks["block_z1_offset_a"]
    parameters["z2_offset_a"] = blocks["block_z2_offset_a"]
    parameters["lp_buffer_offset_v"] = blocks["block_lpbuf_offset_v"]
    parameters["int1_a"] = blocks["block_idd_int1_a"]
    parameters["int2_a"] = blocks["block_idd_int2_a"]
    parameters["buffer_a"] = blocks["block_idd_obuf_bp_a"]
    parameters["lp_buffer_a"] = blocks["block_idd_obuf_lp_a"]
    for code in range(64):
        parameters[f"dac_vg_{code:02d}"] = float(taps[code])
    for name, table in tables.items():
        for index, value in enumerate(table):
            parameters[f"{name}_s_{index:02d}"] = float(value)

    for name, value in parameters.items():
        if not np.isfinite(value):
            raise BlockError(f"model parameter {name} is not finite")
    report["c1_total_pf"] = totals[1] * 1e12
    report["c2_total_pf"] = totals[2] * 1e12
    return parameters, report


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


def read_parameters(path):
    """{name: value} of a parameter file as write_parameters writes it."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise BlockError(f"{path}:{number}: not a name and a number")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise BlockError(f"{path}:{number}: {words[1]!r} is not a number") from None
    return parameters


def run_model(folder, parameters_path):
    binary = folder / "coquad_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BlockError(f"iverilog: {compiled.stderr.strip()[-500:]}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters_path}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"error|fatal", ran.stdout + ran.stderr, re.IGNORECASE):
        raise BlockError(f"vvp: {(ran.stdout + ran.stderr).strip()[-500:]}")
    rows = {}
    for line in ran.stdout.splitlines():
        words = line.split()
        if words and words[0] == "model":
            if len(words) != 6:
                raise BlockError(f"model: garbled line {line!r}")
            rows[int(words[1])] = tuple(float(word) for word in words[2:])
    if sorted(rows) != list(range(64)):
        raise BlockError(f"model: {len(rows)} of 64 codes printed")
    for code, (f0, q, _, supply) in rows.items():
        if not (np.isfinite(f0) and f0 > 0 and np.isfinite(q) and q > 0 and np.isfinite(supply)):
            raise BlockError(f"model: no pole pair at code {code} (f0 {f0:g}, Q {q:g})")
    return rows


def nearest_code(rows, target=TARGET_HZ):
    """The code whose model f0 lies nearest the target; the lower code on a tie."""
    return min(sorted(rows), key=lambda code: abs(rows[code][0] - target))


def worst_error(pairs):
    """Largest absolute difference (%) of model f0 against transistor f0 over (model, transistor) pairs."""
    if not pairs:
        raise BlockError("no code was compared")
    return max(abs(100 * (model / transistor - 1)) for model, transistor in pairs)


def fit_filter(folder, code):
    """f0 and Q of the filter on transistors, and the top of the data that the fit used (Hz).

    Near 2 MHz the X and copy lags sit within four times f0, and the fit refuses a band
    that they bend. The data are then cut at CUT_ABOVE_PEAK times the band-pass peak.
    """
    table = read_wrdata(folder / f"filter_code{code}")
    reference = table["in"]
    frequency = table.scale
    responses = [table[name] / reference for name in ("lp", "bp", "hp")]
    try:
        return fit_biquad(frequency, *responses), frequency[-1]
    except MeasureError as error:
        if "bends the band" not in str(error):
            raise
    top = CUT_ABOVE_PEAK * frequency[np.argmax(np.abs(responses[1]))]
    kept = frequency <= top
    return fit_biquad(frequency[kept], *(response[kept] for response in responses)), top


def show(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block decks, the SystemVerilog model, the filter on transistors")
    parser.add_argument("--blocks-only", action="store_true",
                        help="stop after the model; also set by MODEL_BENCH_BLOCKS_ONLY=1")
    args = parser.parse_args(argv)
    blocks_only = args.blocks_only or os.environ.get("MODEL_BENCH_BLOCKS_ONLY") == "1"

    try:
        corner = Corner()
        values = {"HEADER": corner.header, "NETLIST": corner.netlist, "VDD": f"{corner.vdd:g}", "ROOT": ROOT}
        netlist = read_netlist(corner)
        taps, dac = run_dac(corner, values)

        # triode and conveyor decks side by side
        vcm = dac["dac_vcm_v"]
        triode_text = render("triode.sp", dict(values, VCM=f"{vcm:.6g}", R1="\n".join(netlist["r1"]),
                                               R2="\n".join(netlist["r2"])))
        sizes = sorted(set(netlist["z1_units"]) | set(netlist["z2_units"]))
        conveyor_text = render("conveyor.sp", dict(values, **conveyor_values(taps, vcm, sizes)))
        with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            triode_job = pool.submit(simulate, corner.folder, "triode", triode_text)
            conveyor_job = pool.submit(simulate, corner.folder, "conveyor", conveyor_text)
            triode_job.result()
            conveyor_log = conveyor_job.result()
        triode = read_wrdata(corner.folder / "triode.txt")

        parameters, report = extract(corner, taps, dac, triode, conveyor_log, netlist)
        parameters_path = corner.folder / "model_params.txt"
        write_parameters(parameters_path, parameters)
        rows = run_model(corner.folder, parameters_path)
        trimmed = nearest_code(rows)

        show("trim_code", trimmed)
        show("model_supply_ma", rows[trimmed][3] * 1e3)
        show("model_lp_offset_mv", rows[trimmed][2] * 1e3)
        for name, value in report.items():
            show(name, value)
        if blocks_only:
            return 0

        codes = list(dict.fromkeys([trimmed] + list(COMPARED_CODES)))
        simulate(corner.folder, "filter", render("filter.sp", dict(values, CODES=" ".join(str(code) for code in codes))))
        pairs = []
        for code in codes:
            fit, top = fit_filter(corner.folder, code)
            model_f0, model_q = rows[code][0], rows[code][1]
            error = 100 * (model_f0 / fit.f0 - 1)
            pairs.append((model_f0, fit.f0))
            show(f"f0_model_mhz_code{code}", model_f0 / 1e6)
            show(f"f0_transistor_mhz_code{code}", fit.f0 / 1e6)
            show(f"f0_error_pct_code{code}", error)
            show(f"q_model_code{code}", model_q)
            show(f"q_transistor_code{code}", fit.q)
            show(f"fit_top_mhz_code{code}", top / 1e6)
        show("f0_error_pct", worst_error(pairs))
    except (BlockError, MeasureError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
