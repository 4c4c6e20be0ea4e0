#!/usr/bin/env python3
import argparse
import datetime
import fnmatch
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_pr__"
MODELS = "sky130A/libs.tech/combined"

# device groups, first match wins
# Patterns are matched against the path below the bench instance (xi1.xf.xp1a), and a
# group takes its name from the first element of the path and the role. A device that
# no pattern covers is put in an "other" group of the cell instance it sits in.
GROUPS = [
    ("xi*.xf.xi[as][pn]*", "pairs (YA, XS)"),
    ("xi*.xf.xi[cb][pn]*", "pairs (YC, YB)"),
    ("xi*.xf.xt*", "tails"),
    ("xi*.xf.xf[ab]*", "fold sinks"),
    ("xi*.xf.xkg[ab] xi*.xf.xg[ab]*", "X common-mode sinks"),
    ("xi*.xf.xk[ab]", "fold cascodes"),
    ("xi*.xf.xl[ab]*", "loads"),
    ("xi*.xf.xfo[pn]", "X followers"),
    ("xi*.xf.xx[pn]*", "X sinks"),
    ("xi*.xf.xs[pn]*", "follower sources"),
    ("xi*.xf.xd[pn]* xi*.xf.xc[pn]*", "Z copies"),
    ("xi*.xf.xz[pn]*", "Z sources"),
    ("xi*.xf.xkz[pn] xi*.xf.xm[pn]*", "Z common-mode sinks"),
    ("xi*.xf.xp[bnpct]* xi*.xf.xn[bpct]* xi*.xf.xk[nmptu]", "conveyor bias"),
    ("xi*.xcz.*", "Z CMFB"),
    ("xi*.xcx.*", "X CMFB"),
    ("xi*.xr[pn]", "triode resistors"),
    ("x[hbl]p.*", "output buffer"),
    ("xdac.xinv*", "code inverters"),
    ("xdac.xsw*", "tap switches"),
    ("xbias.xmir*", "mirrors"),
    ("xbias.xcas*", "cascodes"),
]

IDEAL = set("rclvieghfb")
STALL_SECONDS = 600
FAILURES = re.compile(r"abort|timestep too small|singular matrix|^\s*error", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SharesError(Exception):
    pass


@dataclass
class Device:
    path: str
    kind: str
    cell: str
    owner: str
    w: float = 0.0
    l: float = 0.0
    mult: float = 1.0
    sigma: float = 0.0
    change: float = 0.0


@dataclass
class Settle:
    tstep: str
    tstop: str
    start: str
    stop: str
    previous: str
    deck: str


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SharesError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def spice_lines(path):
    """Logical lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SharesError(f"{path}:{number}: continuation without a line")
            lines[-1][1] += " " + text[1:].strip()
        else:
            lines.append([number, text])
    return [(number, re.sub(r"\s*=\s*", "=", text)) for number, text in lines]


def read_cells(folder):
    """Subcircuits of every .spice file in the folder: name to (file, body lines, raw text)."""
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise SharesError(f"no .spice files in {folder}")
    cells = {}
    for path in files:
        current = None
        for number, text in spice_lines(path):
            word = text.split()[0].lower()
            if word == ".subckt":
                if current:
                    raise SharesError(f"{path}:{number}: nested .subckt")
                name = text.split()[1].lower()
                if name in cells:
                    raise SharesError(f"{path}:{number}: {name} is also defined in {cells[name][0]}")
                current = (name, number, [])
            elif word == ".ends":
                if not current:
                    raise SharesError(f"{path}:{number}: .ends without .subckt")
                cells[current[0]] = (path, current[2], cell_text(path, current[1], number))
                current = None
            elif current:
                current[2].append((number, text))
            elif word != ".end":
                raise SharesError(f"{path}:{number}: line outside a subcircuit: {text}")
        if current:
            raise SharesError(f"{path}: {current[0]} has no .ends")
    return cells


def cell_text(path, first, last):
    return "\n".join(path.read_text().splitlines()[first - 1:last])


def flatten(cells, top, devices, passives, used, prefix="", stack=()):
    if top not in cells:
        raise SharesError(f"subcircuit {top} is not in the cells folder")
    if top in stack:
        raise SharesError(f"{top} instantiates itself")
    if top not in used:
        used.append(top)
    path, body, _ = cells[top]
    for number, text in body:
        tokens = text.split()
        name = tokens[0].lower()
        where = f"{path}:{number}"
        if name.startswith("."):
            raise SharesError(f"{where}: directive inside {top}: {text}")
        if name[0] in IDEAL:
            continue
        if name[0] == "d":
            passives.append((prefix + name, "diode"))
            continue
        if name[0] != "x":
            raise SharesError(f"{where}: element {name} is not a kit device or subcircuit")
        words = [token for token in tokens[1:] if "=" not in token]
        params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        model = words[-1].lower()
        full = prefix + name
        if model in cells:
            flatten(cells, model, devices, passives, used, full + ".", stack + (top,))
        elif model.startswith(KIT + "nfet") or model.startswith(KIT + "pfet"):
            device = Device(full, model[len(KIT):], top, prefix.rstrip("."))
            for key in ("w", "l"):
                if key not in params:
                    raise SharesError(f"{where}: {name} has no {key}=")
            try:
                device.w = float(params["w"])
                device.l = float(params["l"])
                device.mult = float(params.get("mult", "1"))
            except ValueError:
                raise SharesError(f"{where}: {name} needs plain numbers for w, l and mult") from None
            if "m" in params and float(params["m"]) != 1:
                raise SharesError(f"{where}: {name} uses m=, which the kit mismatch model does not see")
            devices.append(device)
        elif model.startswith(KIT):
            passives.append((full, model[len(KIT):]))
        else:
            raise SharesError(f"{where}: {name} uses {model}, found neither in the cells nor in the kit")


def read_bench(deck, cells_default):
    """Netlist of the offset bench without its control section, and its settle."""
    netlist = []
    control = []
    inside = False
    lines = deck.read_text().splitlines()
    title = lines[0]
    for raw in lines[1:]:
        text = raw.strip()
        word = text.split()[0].lower() if text else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(text)
        elif word == ".end":
            break
        elif word == ".include":
            netlist.extend(included(deck.parent / text.split()[1].strip("'\""), cells_default))
        elif word == ".lib":
            raise SharesError(f"{deck}: .lib is not handled: {text}")
        else:
            netlist.append(raw)

    tran = [line.split() for line in control if line.lower().startswith("tran ")]
    if len(tran) != 1 or len(tran[0]) != 3:
        raise SharesError(f"{deck}: expected one 'tran TSTEP TSTOP' in the control section")
    vector = None
    for line in control:
        match = re.fullmatch(r"let\s+(\w+)\s*=\s*(.+)", line, re.IGNORECASE)
        if match and re.sub(r"\s", "", match[2]).lower() == "v(lpp)-v(lpn)":
            vector = match[1].lower()
    window = None
    for line in control:
        match = re.fullmatch(r"meas\s+tran\s+\w+\s+avg\s+(\w+)\s+from=(\S+)\s+to=(\S+)", line, re.IGNORECASE)
        if match and match[1].lower() == vector:
            window = (match[2], match[3])
    if not window:
        raise SharesError(f"{deck}: no average of v(lpp)-v(lpn) in the control section")

    start, stop = spice_number(window[0]), spice_number(window[1])
    previous = 2 * start - stop
    if previous < 0 or stop > spice_number(tran[0][2]) * (1 + 1e-9):
        raise SharesError(f"{deck}: the window {window[0]} to {window[1]} does not fit the transient")
    settle = Settle(tran[0][1], tran[0][2], window[0], window[1], f"{previous:.6g}", str(deck))
    return title, netlist, settle


def included(path, cells_default):
    if not path.is_file():
        raise SharesError(f"missing include {path}")
    if path.resolve().parent == cells_default.resolve():
        return []
    out = []
    for raw in path.read_text().splitlines():
        word = raw.strip().split()[0].lower() if raw.strip() else ""
        if word == ".include":
            out.extend(included(path.parent / raw.split()[1].strip("'\""), cells_default))
        elif word in (".lib", ".control", ".end"):
            raise SharesError(f"{path}: {word} is not handled in an included file")
        else:
            out.append(raw)
    return out


def bench_top(netlist):
    for raw in netlist:
        tokens = raw.split()
        if tokens and tokens[0].lower() == "xdut":
            return tokens[-1].lower()
    raise SharesError("the bench places no xdut")


def read_config(config):
    data = tomllib.loads(config.read_text())
    names = data.get("include", [])
    corners = list(data.get("corner", []))
    for name in [names] if isinstance(names, str) else names:
        corners += tomllib.loads((ROOT / name).read_text()).get("corner", [])
    spice = data.get("spice", {})
    if "osdi" in spice:
        raise SharesError(f"{config}: [spice] osdi is not handled")
    return {corner["name"]: corner for corner in corners}, spice


def kit_coefficients(models):
    text = (models / "continuous/models_global.spice").read_text()
    found = {}
    for match in re.finditer(r"sw_mm_vth0_" + KIT + r"(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[match[1]] = float(match[2])
    if not found:
        raise SharesError(f"no sw_mm_vth0 coefficients in {models}/continuous/models_global.spice")
    return found


def header(models, corner, spice):
    process = corner["process"]
    rescap = {"nom": "typical"}
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}.spice",
        f"rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        if not (models / name).is_file():
            raise SharesError(f"missing model file {models / name}")
        lines.append(f".include {models / name}")
    for name in spice.get("include", []):
        lines.append(f".include {ROOT / name}")
    lines.append(f".option seed=1 {spice.get('options', '')}".rstrip())
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return lines


def instance(device, bench):
    return f"@m.{bench}.{device.path}.m{KIT}{device.kind}[delvto]"


def block(tag, settle, device=None, delta=0.0, bench="xdut"):
    lines = ["destroy all", "let base = 99", "let applied = 99", "let restored = 99"]
    if device:
        name = instance(device, bench)
        lines += [f"let base = {name}", f"alter {name} = base + {delta:.9e}", f"let applied = {name} - base"]
    else:
        lines += ["let applied = 0"]
    lines += [
        f"tran {settle.tstep} {settle.tstop}",
        "let lp = v(lpp) - v(lpn)",
        f"meas tran lpend avg lp from={settle.start} to={settle.stop}",
        f"meas tran lpprev avg lp from={settle.previous} to={settle.start}",
        "let tend = time[length(time) - 1]",
    ]
    if device:
        lines += [f"alter {name} = base", f"let restored = {name} - base"]
    else:
        lines += ["let restored = 0"]
    lines.append(f"echo shares_row {tag} $&applied $&restored $&lpend $&lpprev $&tend")
    return lines


def write_deck(path, title, head, cells_text, netlist, runs, settle):
    control = [".control", "set num_threads=1", "option noinit", "save lpp lpn"]
    for tag, device, delta in runs:
        control += block(tag, settle, device, delta)
    control.append(".endc")
    path.write_text("\n".join([title] + head + cells_text + netlist + control + [".end", ""]))


class Job:
    def __init__(self, deck, runs, mode):
        self.mode = mode
        self.log = deck.with_suffix(".log")
        self.runs = runs
        self.expected = [tag for tag, _, _ in runs]
        self.rows = {}
        self.offset = 0
        self.pending = ""
        handle = self.log.open("w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                        cwd=deck.parent, env=environment)
        handle.close()
        self.progress = time.monotonic()

    def poll(self, settle, tolerance):
        ended = self.process.poll() is not None
        with self.log.open() as handle:
            handle.seek(self.offset)
            text = self.pending + handle.read()
            self.offset = handle.tell()
        if ended:
            complete, self.pending = text, ""
        else:
            complete, _, self.pending = text.rpartition("\n")
        for line in complete.splitlines():
            if self.mode and "No compatibility mode selected" in line:
                raise SharesError(f"{self.log}: ngspice did not read the .spiceinit of its folder")
            if FAILURES.search(line):
                raise SharesError(f"{self.log}: simulation failed: {line.strip()}")
            if line.startswith("shares_row"):
                self.accept(line, settle, tolerance)
                self.progress = time.monotonic()
        if ended:
            missing = [tag for tag in self.expected if tag not in self.rows]
            if self.process.returncode != 0 or missing:
                raise SharesError(f"{self.log}: ngspice ended with code {self.process.returncode}"
                                  f" and {len(missing)} runs missing")
            return True
        if time.monotonic() - self.progress > STALL_SECONDS:
            raise SharesError(f"{self.log}: no result for {STALL_SECONDS} s")
        return False

    def accept(self, line, settle, tolerance):
        fields = line.split()
        if len(fields) != 7:
            raise SharesError(f"{self.log}: unreadable result: {line}")
        tag = fields[1]
        try:
            applied, restored, end, previous, tend = (float(field) for field in fields[2:])
        except ValueError:
            raise SharesError(f"{self.log}: unreadable result: {line}") from None
        if tag != self.expected[len(self.rows)]:
            raise SharesError(f"{self.log}: result {tag} out of order")
        _, device, delta = self.runs[len(self.rows)]
        what = device.path if device else "nominal run"
        if not all(math.isfinite(value) for value in (applied, restored, end, previous, tend)):
            raise SharesError(f"{self.log}: {what}: result is not finite: {line}")
        if abs(applied - delta) > 2e-5 * abs(delta) + 1e-12:
            raise SharesError(f"{self.log}: {what}: threshold moved by {applied:g} V, not {delta:g} V")
        if restored != 0:
            raise SharesError(f"{self.log}: {what}: threshold not restored ({restored:g} V left)")
        if abs(tend - spice_number(settle.tstop)) > 1e-6 * spice_number(settle.tstop):
            raise SharesError(f"{self.log}: {what}: transient stopped at {tend:g} s")
        if abs(end - previous) > tolerance:
            raise SharesError(f"{self.log}: {what}: not settled, LP offset moved {1e3 * (end - previous):.3g} mV"
                              " between the last two windows")
        self.rows[tag] = end


def simulate(folder, name, title, head, cells_text, netlist, settle, runs, jobs, tolerance, mode):
    """Runs (tag, device, shift) over at most `jobs` ngspice processes, each opened and closed by a nominal run."""
    chunks = [runs[index::jobs] for index in range(jobs) if runs[index::jobs]]
    started = []
    try:
        for index, chunk in enumerate(chunks, 1):
            deck = folder / f"{name}_{index}.sp"
            planned = [(f"nominal_{index}_first", None, 0.0)] + chunk + [(f"nominal_{index}_last", None, 0.0)]
            write_deck(deck, title, head, cells_text, netlist, planned, settle)
            started.append(Job(deck, planned, mode))
        done = set()
        while len(done) < len(started):
            time.sleep(1)
            for job in started:
                if job not in done and job.poll(settle, tolerance):
                    done.add(job)
            if sys.stderr.isatty():
                finished = sum(len(job.rows) for job in started)
                total = sum(len(job.expected) for job in started)
                print(f"\r{name}: {finished}/{total} runs", end="", file=sys.stderr, flush=True)
        if sys.stderr.isatty():
            print(file=sys.stderr)
    finally:
        for job in started:
            if job.process.poll() is None:
                job.process.terminate()
                job.process.wait()

    changes = {}
    reference = None
    for job in started:
        first = job.rows[job.expected[0]]
        last = job.rows[job.expected[-1]]
        if abs(last - first) > 1e-7:
            raise SharesError(f"{job.log}: nominal LP offset moved from {first:g} V to {last:g} V during the run")
        if reference is not None and abs(first - reference) > 1e-7:
            raise SharesError(f"{job.log}: nominal LP offset {first:g} V differs from {reference:g} V")
        reference = first
        for tag, device, _ in job.runs[1:-1]:
            changes[tag] = job.rows[tag] - first
    return reference, changes


def group_of(device, patterns, order):
    first = device.path.split(".")[0]
    for index, (pattern, role) in enumerate(patterns):
        if any(fnmatch.fnmatchcase(device.path, glob) for glob in pattern.split()):
            return (order.get(first, len(order)), index, ""), f"{first} {role}"
    owner = device.owner or "top"
    return (order.get(first, len(order)), len(patterns), owner), f"{owner} other ({device.cell})"


def share_table(devices, top_order):
    groups = {}
    for device in devices:
        key, name = group_of(device, GROUPS, top_order)
        groups.setdefault((key, name), []).append(device)
    rows = []
    for (_, name), members in sorted(groups.items()):
        share = math.sqrt(sum(device.change ** 2 for device in members))
        largest = max(members, key=lambda device: abs(device.change))
        rows.append((name, len(members), share, largest))
    return rows


def millivolts(value, digits=3):
    return f"{round(1e3 * value, digits) + 0.0:.{digits}f}"


def plain_table(rows, total, count):
    width = max([len(row[0]) for row in rows] + [len("total, root sum of squares")])
    lines = [f"{'group':<{width}}  devices  share mV  {'largest device':<22}  change mV"]
    for name, members, share, largest in rows:
        lines.append(f"{name:<{width}}  {members:>7}  {millivolts(share):>8}  {largest.path:<22}"
                     f"  {millivolts(largest.change):>9}")
    lines.append(f"{'total, root sum of squares':<{width}}  {count:>7}  {millivolts(total):>8}")
    return lines


def rst_table(rows, total, count, corner_text, description):
    lines = [".. generated by tools/offset_shares.py, not edited by hand", "",
             f".. list-table:: LP offset shares, 1 sigma, {corner_text}", "   :header-rows: 1", "   :widths: 34 10 12 28 12", ""]
    lines += ["   * - Group", "     - Devices", "     - Share (mV)", "     - Largest device", "     - Change (mV)"]
    for name, members, share, largest in rows:
        lines += [f"   * - {name}", f"     - {members}", f"     - {millivolts(share)}", f"     - ``{largest.path}``",
                  f"     - {millivolts(largest.change)}"]
    lines += ["   * - Total, root sum of squares", f"     - {count}", f"     - {millivolts(total)}", "     -", "     -"]
    return lines + ["", description, ""]


def parse_args():
    parser = argparse.ArgumentParser(description="LP offset shares of the COQUAD device groups, one threshold at a time")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="cells folder, default cells/")
    parser.add_argument("--corner", default="tt", help="corner of the signoff limits, default tt")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/coquad.toml")
    parser.add_argument("--bench", type=Path, default=ROOT / "benches/offset.sp")
    parser.add_argument("--coefficient", action="append", default=[], metavar="TYPE=V_UM",
                        help="threshold matching coefficient in place of the kit's, e.g. pfet_01v8_lvt=13.89e-3")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, at most 3")
    parser.add_argument("--linearity", type=int, default=0, metavar="N",
                        help="also shift the N largest contributors by -1 sigma")
    parser.add_argument("--settle-tolerance", type=float, default=10e-6,
                        help="largest LP offset change between the last two windows, V")
    parser.add_argument("--only", action="append", default=[], metavar="PATTERN",
                        help="shift only devices whose path matches, for example 'xi1.*' (repeatable)")
    parser.add_argument("--list", action="store_true", help="print the devices, their sigma and group, and stop")
    parser.add_argument("--rst", type=Path, help="also write the table as an RST list-table")
    parser.add_argument("--work", type=Path, default=ROOT / "build/offset_shares", help="folder for decks and logs")
    return parser.parse_args()


def shown(path):
    path = path.resolve()
    return f"{path.relative_to(ROOT)}/" if path.is_relative_to(ROOT) else str(path)


def main():
    args = parse_args()
    if not 1 <= args.jobs <= 3:
        raise SharesError("--jobs must be 1 to 3")
    if "PDK_ROOT" not in os.environ:
        raise SharesError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    command = "python3 " + shlex.join([os.path.relpath(sys.argv[0], ROOT)] + sys.argv[1:])
    date = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")

    # coefficients
    coefficients = kit_coefficients(models)
    overridden = set()
    for item in args.coefficient:
        kind, _, value = item.partition("=")
        kind = kind.removeprefix(KIT)
        if kind not in coefficients:
            raise SharesError(f"--coefficient: unknown device type {kind}")
        coefficients[kind] = spice_number(value)
        overridden.add(kind)

    # netlist
    corners, spice = read_config(args.config)
    if args.corner not in corners:
        raise SharesError(f"corner {args.corner} is not in {args.config} (known: {', '.join(corners)})")
    corner = corners[args.corner]
    title, netlist, settle = read_bench(args.bench, ROOT / "cells")
    top = bench_top(netlist)
    cells = read_cells(args.cells)
    devices, passives, used = [], [], []
    flatten(cells, top, devices, passives, used)
    if args.only:
        devices = [device for device in devices if any(fnmatch.fnmatch(device.path, pattern) for pattern in args.only)]
    if not devices:
        raise SharesError(f"no MOSFETs under {top}" + (" match --only" if args.only else ""))
    for device in devices:
        if device.kind not in coefficients:
            raise SharesError(f"{device.path}: no threshold matching coefficient for {device.kind}")
        device.sigma = coefficients[device.kind] / math.sqrt(device.w * device.l * device.mult)
    head = header(models, corner, spice)
    cells_text = [cells[name][2] for name in used]
    top_order = {}
    for _, text in cells[top][1]:
        name = text.split()[0].lower()
        if name.startswith("x"):
            top_order.setdefault(name, len(top_order))

    # device list
    if args.list:
        for device in devices:
            _, name = group_of(device, GROUPS, top_order)
            print(f"{device.path:<22}  {device.kind:<14}  w {device.w:<6g}  l {device.l:<6g}"
                  f"  sigma {1e3 * device.sigma:.3f} mV  {name}")
        print(f"{len(devices)} MOSFETs, {len(passives)} other kit devices")
        return

    # work folder
    args.work = args.work.resolve()
    args.work.mkdir(parents=True, exist_ok=True)

    # the kit's start-up file selects the hsa compatibility mode, without which the
    # mismatch draws and the device parameters differ from the signoff runs
    init = [(models / "spinit").read_text()] + list(spice.get("init", []))
    (args.work / ".spiceinit").write_text("\n".join(init) + "\n")
    mode = "ngbehavior" in "\n".join(init)

    # shares
    start = time.monotonic()
    runs = [(f"d{index}", device, device.sigma) for index, device in enumerate(devices)]
    nominal, changes = simulate(args.work, "shares", title, head, cells_text, netlist, settle, runs,
                                args.jobs, args.settle_tolerance, mode)
    for index, device in enumerate(devices):
        device.change = changes[f"d{index}"]

    # linearity
    checked = sorted(devices, key=lambda device: -abs(device.change))[:args.linearity]
    negative = {}
    if checked:
        runs = [(f"n{index}", device, -device.sigma) for index, device in enumerate(checked)]
        _, found = simulate(args.work, "linearity", title, head, cells_text, netlist, settle, runs,
                            min(args.jobs, len(runs)), args.settle_tolerance, mode)
        negative = {device.path: found[f"n{index}"] for index, device in enumerate(checked)}
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # report
    rows = share_table(devices, top_order)
    total = math.sqrt(sum(device.change ** 2 for device in devices))
    params = corner.get("params", {})
    corner_text = (f"{args.corner} (process {corner['process']}, {corner['vdd']} V, {corner['temp']} C"
                   + "".join(f", {key} {value}" for key, value in params.items()) + ")")
    source = f"$PDK_ROOT/{MODELS}/continuous/models_global.spice"
    kinds = sorted({device.kind for device in devices})
    coefficient_text = ", ".join(f"{kind} {1e3 * coefficients[kind]:.4g}" + (" (given)" if kind in overridden else "")
                                 for kind in kinds)
    passive_kinds = {}
    for _, kind in passives:
        passive_kinds[kind] = passive_kinds.get(kind, 0) + 1
    passive_text = ", ".join(f"{count} {kind}" for kind, count in sorted(passive_kinds.items())) or "none"

    print("LP offset shares, each MOSFET threshold shifted by +1 sigma of its own")
    print(f"run           {command}, {date}")
    print(f"cells         {shown(args.cells)}")
    print(f"corner        {corner_text}, mismatch off")
    print(f"settle        tran {settle.tstep} {settle.tstop}, LPP - LPN averaged from {settle.start} to {settle.stop}"
          f" ({shown(Path(settle.deck)).rstrip('/')})")
    print(f"coefficients  mV um, from {source} unless given: {coefficient_text}")
    print(f"nominal       LP offset {millivolts(nominal, 4)} mV")
    print()
    for line in plain_table(rows, total, len(devices)):
        print(line)
    print()
    print(f"Kit devices left unshifted: {passive_text}.")
    if checked:
        print()
        print("Linearity, +1 and -1 sigma; asymmetry is the even part over the odd part")
        print(f"{'device':<22}  {'+1 sigma mV':>11}  {'-1 sigma mV':>11}  {'asymmetry %':>11}")
        for device in checked:
            plus, minus = device.change, negative[device.path]
            odd = (plus - minus) / 2
            even = (plus + minus) / 2
            ratio = 100 * even / odd if odd else math.inf
            print(f"{device.path:<22}  {millivolts(plus, 4):>11}  {millivolts(minus, 4):>11}  {ratio:>11.2f}")
    runs_done = len(devices) + len(checked)
    print()
    print(f"ngspice: {runs_done} shifted runs and their nominal runs, CPU {usage.ru_utime + usage.ru_stime:.0f} s,"
          f" wall {wall:.0f} s, work folder {shown(args.work).rstrip('/')}")

    if args.rst:
        description = (f"Measured by ``{command}`` on {date}, with the cells in ``{shown(args.cells)}``."
                       f" Every MOSFET threshold was shifted by one sigma of its own, one device at a time,"
                       f" at {corner_text} with mismatch off, and the change of the settled LP offset was recorded."
                       f" A share is the root sum of squares of its devices' changes."
                       f" Matching coefficients (mV um): {coefficient_text}.")
        args.rst.write_text("\n".join(rst_table(rows, total, len(devices), args.corner, description)))
        print(f"RST table written to {args.rst}")


if __name__ == "__main__":
    try:
        main()
    except (SharesError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"offset_shares: error: {error}")
