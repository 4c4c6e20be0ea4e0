import argparse
import sys
from pathlib import Path

import numpy as np

from .blocker import blocker
from .errors import MeasureError
from .loop import differential_loop_gain, loop_gain, phase_margin
from .noise import density_at, integrated, ladder_point, largest_clean_input, thermal_ratio
from .oplog import operating_point_fallbacks
from .response import fit_biquad
from .spectrum import thd, tone
from .trim import SIDES, coded_record, coded_records, fit_file, gain_db_at, keep, read_codes
from .wrdata import read_wrdata

LOOP_VECTORS = ("vd1", "vs1", "vd2", "vs2", "iv2")


DRIFT_TEMPERATURES = (-40, 27, 85)


def show(name, value):
    print(f"{name} = {value:.6g}")


def run_ac(args):
    table = read_wrdata(args.file)
    reference = table[args.ref] if args.ref else 1
    lp = table[args.lp] / reference
    bp = table[args.bp] / reference
    hp = table[args.hp] / reference if args.hp else None
    for name, response in ((args.lp, lp), (args.bp, bp)):
        if response.dtype.kind != "c":
            raise MeasureError(f"{args.file}: {name} is real, an AC record is needed")
    fit = fit_biquad(table.scale, lp, bp, hp)
    show(f"{args.prefix}f0_mhz", fit.f0 / 1e6)
    show(f"{args.prefix}q", fit.q)
    show(f"{args.prefix}lp_gain", fit.lp_gain)
    show(f"{args.prefix}bp_gain", fit.bp_gain)
    if hp is not None:
        show(f"{args.prefix}hp_gain", fit.hp_gain)


def output(table, args):
    v = table[args.pos]
    if args.neg:
        v = v - table[args.neg]
    if v.dtype.kind == "c":
        raise MeasureError(f"{table.path}: {args.pos} is complex, a transient record is needed")
    return v


def run_thd(args):
    table = read_wrdata(args.file)
    thd_db, _ = thd(table.scale, output(table, args), args.freq, args.periods)
    show(args.name, thd_db)


def run_trim_thd(args):
    folder = Path(args.folder)
    side, kept = keep(folder, args.target)

    table = coded_records(folder, "thd")[side]
    thd_db, _ = thd(table.scale, output(table, args), args.freq, args.periods)
    show("code", kept.code)
    show(args.name, thd_db)


def run_tone(args):
    table = read_wrdata(args.file)
    signals = [table[name] for name in (args.out, args.ref)]
    for name, signal in zip((args.out, args.ref), signals):
        if signal.dtype.kind == "c":
            raise MeasureError(f"{args.file}: {name} is complex, a transient record is needed")
    out, ref = (tone(table.scale, signal, args.freq, args.start, args.stop) for signal in signals)
    if abs(ref) < 1e-9:
        raise MeasureError(f"{args.file}: no {args.freq:.4g} Hz tone in {args.ref}")
    ratio = out / ref
    show(args.name, 20 * np.log10(max(abs(ratio), 1e-30)))
    if args.phase:
        show(args.phase, np.degrees(np.angle(ratio)))


def run_loop(args):
    margins = []
    for file in args.files:
        table = read_wrdata(file)
        if args.differential:
            pairs = [(table[f"{name}p"], table[f"{name}n"]) for name in LOOP_VECTORS]
            loop = differential_loop_gain(*pairs)
        else:
            loop = loop_gain(*(table[name] for name in LOOP_VECTORS))
        margins.append((Path(file).stem, phase_margin(table.scale, loop)))
    show(args.name, min(margin.pm for _, margin in margins))
    for stem, margin in margins:
        show(f"{args.name}_{stem}_ugf_mhz", margin.ugf / 1e6)
        show(f"{args.name}_{stem}_pm_deg", margin.pm)


def run_op_check(args):
    show(args.name, operating_point_fallbacks(args.log))


def run_trim(args):
    folder = Path(args.folder)
    side, best = keep(folder, args.target)
    show("code", best.code)
    show("f0_mhz", best.f0 / 1e6)
    show("q", best.q)
    show("trim_error_pct", 100 * (best.f0 / args.target - 1))
    show("lp_gain", best.lp_gain)
    show("bp_gain", best.bp_gain)
    show("hp_gain", best.hp_gain)
    if args.common_mode:
        for shift in ("cm_low", "cm_high"):
            moved = fit_file(folder / f"trim_{side}_{shift}.txt", best.code)
            show(f"{shift}_f0_mhz", moved.f0 / 1e6)
            show(f"{shift}_q", moved.q)
    if args.common_mode_50:
        # 50 mV off VCM, with the low-pass gain in the pass band
        for shift in ("cm50_low", "cm50_high"):
            path = folder / f"trim_{side}_{shift}.txt"
            moved = fit_file(path, best.code)
            show(f"{shift}_f0_mhz", moved.f0 / 1e6)
            show(f"{shift}_q", moved.q)
            show(f"{shift}_lp_db", gain_db_at(path, args.passband))


def run_drift(args):
    folder = Path(args.folder)
    side, kept = keep(folder, args.target)
    show("code", kept.code)
    f0 = {}
    for celsius in DRIFT_TEMPERATURES:
        f0[celsius] = fit_file(folder / f"drift_{side}_{celsius}.txt", kept.code).f0
        show(f"f0_{celsius}c_mhz".replace("-", "m"), f0[celsius] / 1e6)
    cold, room, hot = (f0[celsius] for celsius in DRIFT_TEMPERATURES)
    span = DRIFT_TEMPERATURES[-1] - DRIFT_TEMPERATURES[0]
    show("drift_pct_per_k", 100 * (hot - cold) / room / span)


def run_blocker(args):
    folder = Path(args.folder)
    side, kept = keep(folder, args.target)
    loud = coded_records(folder, "blocker")[side]
    quiet = coded_records(folder, "alone")[side]
    figures = blocker(loud, quiet, args.tone, args.blocker, args.periods)
    show("code", kept.code)
    show("lp_gain_db", figures.lp_gain_db)
    show("lp_alone_db", figures.lp_alone_db)
    show("lp_shift_db", figures.lp_shift_db)
    show("hp_thd_db", figures.hp_thd_db)
    show("hp_blocker_gain_db", figures.hp_blocker_gain_db)


def ladder_records(folder, side, code):
    """The transient records ladder_SIDE_K.txt of one side, each at its side's code."""
    paths = sorted(folder.glob(f"ladder_{side}_*.txt"))
    if not paths:
        raise MeasureError(f"{folder}: no ladder_{side}_*.txt record")
    return [coded_record(path, code) for path in paths]


def frequency_name(freq):
    return f"{freq / 1e6:g}mhz" if freq >= 1e6 else f"{freq / 1e3:g}khz"


def run_noise(args):
    folder = Path(args.folder)
    side, kept = keep(folder, args.target)
    table = coded_records(folder, "noise")[side]
    density = table["onoise"]
    if density.dtype.kind == "c":
        raise MeasureError(f"{table.path}: onoise is complex, a noise density is real")
    total = integrated(table.scale, density, args.low, args.high)

    ladders = {name: ladder_records(folder, name, code) for name, code in zip(SIDES, read_codes(folder / "trim_codes.txt"))}
    points = [ladder_point(record, args.freq, args.periods) for record in ladders[side]]
    clean = largest_clean_input(points, 20 * np.log10(args.thd_limit_pct / 100), args.cap_vpp / 2)

    vcm = read_wrdata(folder / "vcm_noise.txt")
    ratio, impedance = thermal_ratio(float(vcm["onoise"][0]), float(vcm["inoise"][0]), args.temp)

    show("code", kept.code)
    show("noise_uv", total * 1e6)
    for freq in args.density:
        show(f"density_{frequency_name(freq)}_nv", density_at(table.scale, density, freq) * 1e9)
    show("clean_input_vpp", 2 * clean)
    show("dynamic_range_db", 20 * np.log10(clean / np.sqrt(2) / total))
    show("vcm_noise_nv", vcm["onoise"][0] * 1e9)
    show("vcm_impedance_kohm", impedance / 1e3)
    show("vcm_thermal_ratio", ratio)
    show("dac_resistor_nv", vcm["resistor"][0] * 1e9)


def add_distortion_options(command):
    command.add_argument("--freq", type=float, required=True, help="fundamental (Hz)")
    command.add_argument("--pos", required=True, help="output vector")
    command.add_argument("--neg", help="negative output vector of a differential pair")
    command.add_argument("--periods", type=int, default=2)
    command.add_argument("--name", default="thd_db")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coquad_measure", description="COQUAD bench measurements on ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", help="f0, Q and gains of the biquad responses")
    ac.add_argument("file")
    ac.add_argument("--lp", required=True, help="low-pass vector")
    ac.add_argument("--bp", required=True, help="band-pass vector")
    ac.add_argument("--hp", help="high-pass vector")
    ac.add_argument("--ref", help="vector every response is divided by")
    ac.add_argument("--prefix", default="", help="prefix of the printed names")
    ac.set_defaults(run=run_ac)

    distortion = commands.add_parser("thd", help="THD by a coherent FFT of the last periods")
    distortion.add_argument("file")
    add_distortion_options(distortion)
    distortion.set_defaults(run=run_thd)

    gain = commands.add_parser("tone", help="gain and phase of one tone from a reference to an output")
    gain.add_argument("file")
    gain.add_argument("--freq", type=float, required=True, help="tone (Hz)")
    gain.add_argument("--out", required=True, help="output vector")
    gain.add_argument("--ref", required=True, help="reference vector")
    gain.add_argument("--start", type=float, required=True, help="window start (s)")
    gain.add_argument("--stop", type=float, required=True, help="window end (s), a whole number of periods later")
    gain.add_argument("--name", required=True, help="name of the gain in dB")
    gain.add_argument("--phase", help="name of the phase in degrees")
    gain.set_defaults(run=run_tone)

    loop = commands.add_parser("loop", help="phase margin by Tian's double injection")
    loop.add_argument("files", nargs="+")
    loop.add_argument("--name", required=True, help="name of the worst phase margin")
    loop.add_argument(
        "--differential",
        action="store_true",
        help="each file holds a pin pair driven antisymmetrically, vd1p vd1n ... iv2p iv2n",
    )
    loop.set_defaults(run=run_loop)

    check = commands.add_parser("op-check", help="analyses of an ngspice log whose DC operating point fell back to a transient one")
    check.add_argument("log", help="the run.log of the bench")
    check.add_argument("--name", required=True, help="name of the count")
    check.set_defaults(run=run_op_check)

    trim = commands.add_parser("trim", help="the nearer of the two codes either side of the target, by fit")
    trim.add_argument("folder", help="run folder with trim_codes.txt, trim_low.txt and trim_high.txt")
    trim.add_argument("--target", type=float, default=1e6, help="f0 target (Hz)")
    trim.add_argument("--common-mode", action="store_true", help="also fit the runs with the input common mode moved")
    trim.add_argument("--common-mode-50", action="store_true", help="also fit the runs with the input common mode 50 mV off VCM")
    trim.add_argument("--passband", type=float, default=1e5, help="frequency of the low-pass gain of the 50 mV runs (Hz)")
    trim.set_defaults(run=run_trim)

    block = commands.add_parser("blocker", help="low-pass gain change of a tone under a blocker, blocker THD at high-pass, at the kept code")
    block.add_argument("folder", help="run folder of the trim files and blocker_low.txt, blocker_high.txt, alone_low.txt, alone_high.txt")
    block.add_argument("--target", type=float, default=1e6, help="f0 target (Hz)")
    block.add_argument("--tone", type=float, required=True, help="wanted tone (Hz)")
    block.add_argument("--blocker", type=float, required=True, help="blocker (Hz)")
    block.add_argument("--periods", type=int, default=1, help="periods of the wanted tone measured at the end of each record")
    block.set_defaults(run=run_blocker)

    drift = commands.add_parser("drift", help="f0 of the kept code at -40, 27 and 85 C, and its drift")
    drift.add_argument("folder", help="run folder of the trim files and drift_SIDE_CELSIUS.txt")
    drift.add_argument("--target", type=float, default=1e6, help="f0 target (Hz)")
    drift.set_defaults(run=run_drift)

    noisy = commands.add_parser("noise", help="integrated noise, densities and dynamic range at the kept code, DAC resistor noise")
    noisy.add_argument("folder", help="run folder of the trim files, noise_low.txt, noise_high.txt, ladder_SIDE_K.txt, vcm_noise.txt")
    noisy.add_argument("--target", type=float, default=1e6, help="f0 target (Hz)")
    noisy.add_argument("--low", type=float, required=True, help="lower edge of the integrated noise (Hz)")
    noisy.add_argument("--high", type=float, required=True, help="upper edge of the integrated noise (Hz)")
    noisy.add_argument("--density", type=float, action="append", default=[], help="print the density here (Hz), repeatable")
    noisy.add_argument("--freq", type=float, required=True, help="tone of the THD ladder (Hz)")
    noisy.add_argument("--periods", type=int, default=1, help="periods measured at the end of each ladder record")
    noisy.add_argument("--thd-limit-pct", type=float, default=1.0, help="THD that bounds the largest input (%%)")
    noisy.add_argument("--cap-vpp", type=float, default=1.0, help="largest input tried, differential (Vpp)")
    noisy.add_argument("--temp", type=float, required=True, help="temperature of the run (C), for the thermal noise of the VCM tap")
    noisy.set_defaults(run=run_noise)

    trimmed = commands.add_parser("trim-thd", help="THD at the code that the trim keeps")
    trimmed.add_argument("folder", help="run folder of the trim files and thd_low.txt, thd_high.txt")
    trimmed.add_argument("--target", type=float, default=1e6, help="f0 target (Hz)")
    add_distortion_options(trimmed)
    trimmed.set_defaults(run=run_trim_thd)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"coquad_measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
