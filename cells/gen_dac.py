#!/usr/bin/env python3
import argparse
from pathlib import Path

BITS = 6
CODES = 1 << BITS

# res_high_po model terms (continuous/models_resistors.spice, nominal corner)
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
BODY_WIDTH_DELTA = -0.001
BODY_LENGTH_EXTRA = 0.247
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
MODEL_TNOM = 30.0
TYPICAL_TEMP = 27.0
GRID = 0.005

SWITCH_L = 0.35
INV_N_W = 1.0
INV_P_W = 2.0
INV_L = 0.15
CAP_SIDE = 15.66


def parse_args():
    parser = argparse.ArgumentParser(description="write the coquad_dac netlist")
    parser.add_argument("--vref", type=float, default=1.6)
    parser.add_argument("--current", type=float, default=9e-6,
                        help="string current at typical, A")
    parser.add_argument("--vcm", type=float, default=0.5)
    parser.add_argument("--tap-low", type=float, default=1.0,
                        help="code 0 tap, V")
    parser.add_argument("--fine-low", type=float, default=1.205,
                        help="lower edge of the fine segment, V")
    parser.add_argument("--fine-high", type=float, default=1.491,
                        help="upper edge of the fine segment, V")
    parser.add_argument("--fine-pivot", type=float, default=1.07,
                        help="gate voltage where the triode conductance would vanish, V; fine taps "
                             "are spaced in proportion to their height above it")
    parser.add_argument("--coarse-below", type=int, default=6,
                        help="coarse steps from the code 0 tap up to the fine segment")
    parser.add_argument("--coarse-above", type=int, default=4,
                        help="coarse steps from the fine segment up to VREF")
    parser.add_argument("--width", type=float, default=2.85,
                        help="res_high_po width for the whole string, um")
    parser.add_argument("--piece-max", type=float, default=100.0,
                        help="longest single resistor, um")
    parser.add_argument("--switch-width", type=float, default=4.0,
                        help="tap switch width, um")
    parser.add_argument("--vg-caps", type=int, default=1,
                        help="0.5 pF MIM units on VG")
    parser.add_argument("--vcm-caps", type=int, default=1,
                        help="0.5 pF MIM units on VCM")
    parser.add_argument("-o", "--output", type=Path,
                        default=Path(__file__).resolve().parent / "coquad_dac.spice")
    return parser.parse_args()


def spread(low, high, steps):
    return [low + (high - low) * i / steps for i in range(steps + 1)]


def geometric(low, high, pivot, steps):
    ratio = (high - pivot) / (low - pivot)
    return [pivot + (low - pivot) * ratio ** (i / steps) for i in range(steps + 1)]


def tap_voltages(args):
    coarse_above = args.coarse_above
    fine_steps = CODES - 1 - args.coarse_below - coarse_above
    if args.coarse_below < 1 or coarse_above < 1 or fine_steps < 1:
        raise SystemExit(f"{args.coarse_below} coarse steps below and {coarse_above} above "
                         "leave no fine segment")
    if not args.vcm < args.tap_low < args.fine_low < args.fine_high < args.vref:
        raise SystemExit("need vcm < tap-low < fine-low < fine-high < vref")
    if not args.fine_pivot < args.fine_low:
        raise SystemExit("need fine-pivot < fine-low")
    taps = spread(args.tap_low, args.fine_low, args.coarse_below)
    taps += geometric(args.fine_low, args.fine_high, args.fine_pivot, fine_steps)[1:]
    taps += spread(args.fine_high, args.vref, coarse_above)[1:]
    first = args.coarse_below
    return taps, first, first + fine_steps


def snap(value):
    return round(value / GRID) * GRID


def resistor_pieces(resistance, args):
    weff = args.width + BODY_WIDTH_DELTA
    dt = TYPICAL_TEMP - MODEL_TNOM
    sheet = BODY_SHEET * (1 + BODY_TC1 * dt + BODY_TC2 * dt * dt)
    head = HEAD_SHEET / (weff + HEAD_WIDTH_EXTRA)
    body_per_um = sheet / weff
    pieces = 1
    while True:
        length = (resistance / pieces - head) / body_per_um - BODY_LENGTH_EXTRA
        if length <= args.piece_max:
            break
        pieces += 1
    if length < 1.0:
        raise SystemExit(f"{resistance:.0f} ohm needs a {length:.3f} um resistor, "
                         "lower the width or the current")
    return pieces, snap(length)


def fmt(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def mos(name, drain, gate, source, body, model, width, length):
    area = fmt(width * 0.29)
    perimeter = fmt(2 * (width + 0.29))
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={fmt(width)} l={fmt(length)} ad={area} as={area} pd={perimeter} ps={perimeter}")


def string_element(lines, name, low, high, resistance, args):
    pieces, length = resistor_pieces(resistance, args)
    nodes = [low] + [f"{name}_{i}" for i in range(1, pieces)] + [high]
    for i in range(pieces):
        label = name if pieces == 1 else f"{name}_{i + 1}"
        lines.append(f"xr{label} {nodes[i]} {nodes[i + 1]} VSS "
                     f"sky130_fd_pr__res_high_po w={fmt(args.width)} l={fmt(length)}")


def tap_node(code):
    return "VREF" if code == CODES - 1 else f"tap{code}"


def tree_node(level, index):
    return "VG" if level == BITS else f"tree{level}_{index}"


def netlist(args):
    taps, fine_first, fine_last = tap_voltages(args)
    fine_step = taps[fine_first + 1] - taps[fine_first]
    steps = [b - a for a, b in zip(taps, taps[1:])]
    lines = [
        "* generated by cells/gen_dac.py, edit the generator and rerun it",
        ".subckt coquad_dac VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VG VCM VDD VSS",
        "",
        "* code inverters",
        f"* {fmt(INV_P_W)}/{fmt(INV_N_W)} um at minimum length drives the 32 switch gates "
        "of level 0 with 1.3 ns edges at ss, -40 C",
    ]
    for bit in range(BITS):
        lines.append(mos(f"xinv{bit}_1n", f"bit{bit}_b", f"CODE{bit}", "VSS", "VSS",
                         "nfet_01v8", INV_N_W, INV_L))
        lines.append(mos(f"xinv{bit}_1p", f"bit{bit}_b", f"CODE{bit}", "VDD", "VDD",
                         "pfet_01v8", INV_P_W, INV_L))
        lines.append(mos(f"xinv{bit}_2n", f"bit{bit}", f"bit{bit}_b", "VSS", "VSS",
                         "nfet_01v8", INV_N_W, INV_L))
        lines.append(mos(f"xinv{bit}_2p", f"bit{bit}", f"bit{bit}_b", "VDD", "VDD",
                         "pfet_01v8", INV_P_W, INV_L))

    lines += [
        "",
        "* resistor string",
        f"* {fmt(args.current * 1e6)} uA at typical, inside the 10 uA budget, keeps VG "
        "under 70 kohm at code 0",
        f"* every piece is {fmt(args.width)} um wide so that poly width shifts leave the "
        "tap ratios alone",
        f"* VSS to VCM and VCM to tap 0, split into pieces of at most "
        f"{fmt(args.piece_max)} um",
    ]
    string_element(lines, "cm", "VSS", "VCM", args.vcm / args.current, args)
    string_element(lines, "base", "VCM", "tap0", (args.tap_low - args.vcm) / args.current, args)

    for code in range(1, CODES):
        if code == 1:
            lines.append(f"* coarse steps of {fmt(steps[0] * 1e3)} mV up to the fine segment")
        elif code == fine_first + 1:
            relative = (taps[fine_first + 1] - taps[fine_first]) / (taps[fine_first] - args.fine_pivot)
            lines.append(f"* fine segment, codes {fine_first} to {fine_last}, steps from "
                         f"{fmt(fine_step * 1e3)} to {fmt(steps[fine_last - 1] * 1e3)} mV")
            lines.append(f"* each step is {fmt(relative * 100)} % of the tap's height above "
                         f"{fmt(args.fine_pivot)} V, which holds one step near the same share")
            lines.append("* of f0 at every corner: the triode overdrive is smallest at ff, -40 C")
        elif code == fine_last + 1:
            lines.append(f"* coarse steps of {fmt(steps[-1] * 1e3)} mV up to VREF")
        string_element(lines, f"step{code}", tap_node(code - 1), tap_node(code),
                       steps[code - 1] / args.current, args)

    lines += [
        "",
        "* tap tree",
        "* pmos only, because taps above VDD - Vtn would turn an nmos off. Wells sit on VREF",
        "* so that no junction forward-biases while VDD is still down",
        "* with VDD down every switch is on and shorts the taps together, so VREF then draws",
        "* about 13 uA and VCM rises to about 0.73 V until VDD comes up",
        f"* {fmt(args.switch_width)}/{fmt(SWITCH_L)} um gives 3.8 kohm per switch at the "
        "1.0 V tap at ss, -40 C",
        "* and settled faster there than 8 um switches",
    ]
    for level in range(BITS):
        for index in range(CODES >> level):
            child = tap_node(index) if level == 0 else tree_node(level, index)
            parent = tree_node(level + 1, index // 2)
            gate = f"bit{level}" if index % 2 == 0 else f"bit{level}_b"
            lines.append(mos(f"xsw{level}_{index}", parent, gate, child, "VREF",
                             "pfet_01v8_lvt", args.switch_width, SWITCH_L))

    unit = 2e-15 * (CAP_SIDE + 0.15) ** 2
    lines += [
        "",
        "* decoupling",
        f"* {fmt(round(args.vg_caps * unit * 1e12, 2))} pF on VG beside its 0.5 pF of gates. "
        "Twice this left no margin",
        "* on the 1 us settle to the 1.0 V tap at ss, 85 C",
    ]
    for i in range(1, args.vg_caps + 1):
        lines.append(f"xcvg_{i} VG VSS sky130_fd_pr__cap_mim_m3_1 "
                     f"w={fmt(CAP_SIDE)} l={fmt(CAP_SIDE)}")
    lines.append(f"* {fmt(round(args.vcm_caps * unit * 1e12, 2))} pF on VCM beside its "
                 "1 pF of gates. VG at code 0 follows this node")
    lines.append("* after power-up and after a full-scale step, so more capacitance here slows VG")
    for i in range(1, args.vcm_caps + 1):
        lines.append(f"xcvcm_{i} VCM VSS sky130_fd_pr__cap_mim_m3_1 "
                     f"w={fmt(CAP_SIDE)} l={fmt(CAP_SIDE)}")
    lines += ["", ".ends coquad_dac", ""]
    return "\n".join(lines), taps, fine_first, fine_last


def main():
    args = parse_args()
    text, taps, fine_first, fine_last = netlist(args)
    args.output.write_text(text)
    print(f"wrote {args.output}")
    print(f"fine codes {fine_first} to {fine_last}, string {args.vref / args.current / 1e3:.1f} kohm")
    for code, volts in enumerate(taps):
        print(f"{code:2d} {volts:.5f}")


if __name__ == "__main__":
    main()
