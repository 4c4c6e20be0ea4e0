import argparse
import csv
import math
import re
from pathlib import Path
from typing import NamedTuple, Optional

from coquad_measure.trim import SIDES, read_codes
from coquad_measure.errors import MeasureError

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    """A run folder that lacks a file or holds one that cannot be read."""


class Value(NamedTuple):
    row: str
    where: str
    corner: str
    sample: Optional[int]
    conditions: str
    value: float
    unit: str
    netlist: str


def parse_where(where):
    """Corner, sample number and extra conditions of a values.csv place:
    "tt", "tt sample 7", "ff_cold temp=85 vdd=1.89" or "tt, 3sigma of 40 samples"."""
    match = re.fullmatch(r"(\w+) sample (\d+)", where)
    if match:
        return match.group(1), int(match.group(2)), ""
    match = re.fullmatch(r"(\w+), \S+ of \d+ samples", where)
    if match:
        return match.group(1), None, ""
    match = re.fullmatch(r"(\w+)((?: \w+=\S+)*)", where)
    if match:
        return match.group(1), None, match.group(2).strip()
    raise RunError(f"cannot tell the corner of {where!r}")


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text_value, unit, netlist = fields
        value = finite(text_value, f"{path}:{number}: value")
        if not row or netlist not in ("schematic", "extracted", "configured"):
            raise RunError(f"{path}:{number}: no row name, or netlist {netlist!r} is not schematic, "
                           "extracted or configured")
        try:
            corner, sample, conditions = parse_where(where)
        except RunError as error:
            raise RunError(f"{path}:{number}: {error}") from None
        values.append(Value(row, where, corner, sample, conditions, value, unit, netlist))
    if not values:
        raise RunError(f"{path}: no figures")
    return values


def samples_of(values, row, count):
    """The figures of one row over its mismatch samples, by sample number 1 to count."""
    found = {}
    for value in values:
        if value.row != row or value.sample is None:
            continue
        if value.sample in found:
            raise RunError(f"row {row}: sample {value.sample} appears twice")
        found[value.sample] = value
    if sorted(found) != list(range(1, count + 1)):
        raise RunError(f"row {row}: expected samples 1 to {count}, found {len(found)}")
    return [found[number] for number in range(1, count + 1)]


def extracted_core(folder):
    """True when the run simulated coquad_int1 from its extracted layout."""
    netlists = Path(folder) / "netlists"
    extracted = netlists / "coquad_int1.spice"
    if not netlists.is_dir():
        raise RunError(f"{netlists}: missing, so the netlist of the run is unknown")
    if (netlists / "coquad_int1.schematic.spice").exists():
        return False
    try:
        first = extracted.read_text().splitlines()[:1]
    except OSError as error:
        raise RunError(f"{extracted}: cannot read ({error.strerror})") from None
    return bool(first) and "extracted" in first[0]


def netlist_mark(netlist, core):
    """values.csv gives "schematic" for a run in which coquad_int1 alone was
    extracted, and such a row reads "extracted core" here."""
    if netlist == "extracted":
        return "extracted"
    if netlist == "configured":
        return "logic"
    return "extracted core" if core else "schematic"


def finite(text, what):
    """A finite number, or a RunError that names what it is."""
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what} {text!r} is not finite")
    return value


def printed(log, name, pattern):
    """The one value that a log prints under a name."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RunError(f"{log}: cannot read ({error.strerror})") from None
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{log}: expected one line '{name} = ...', found {len(found)}")
    return found[0]


def kept_code(folder):
    """The code that the trim post step kept, and the AC record of that code."""
    folder = Path(folder)
    log = folder / "post.log"
    text = printed(log, "code", r"^code = (\S+)$")
    try:
        code = int(text)
    except ValueError:
        raise RunError(f"{log}: code {text!r} is not a whole number") from None

    try:
        neighbours = read_codes(folder / "trim_codes.txt")
    except MeasureError as error:
        raise RunError(str(error)) from None
    if code not in neighbours:
        raise RunError(f"{log}: code {code} is neither of the codes {neighbours} in trim_codes.txt")
    return code, folder / f"trim_{SIDES[neighbours.index(code)]}.txt"


def offsets(folder, count):
    """Offset of each mismatch sample in mV, from the vos_mv line of its log."""
    results = []
    for sample in range(1, count + 1):
        log = Path(folder) / "spec" / "offset" / f"tt_sample_{sample}" / "run.log"
        text = printed(log, "vos_mv", r"^vos_mv = (\S+)\s*$")
        value = finite(text, f"{log}: vos_mv")
        results.append(value)
    return results


def arguments(description, output, config=False):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", type=Path, help="run folder of signoff run on signoff/coquad.toml")
    parser.add_argument("--command", required=True, help="command that made the run")
    parser.add_argument("--date", required=True, help="date of the run")
    parser.add_argument("-o", "--output", type=Path, default=Path(output))
    if config:
        parser.add_argument("--config", type=Path, default=Path("signoff/coquad.toml"),
                            help="configuration whose [[spec]] rows give the limits")
    args = parser.parse_args()
    if not args.run.is_dir():
        parser.error(f"{args.run} is not a folder")
    if not args.command.strip() or not args.date.strip():
        parser.error("--command and --date must not be empty")
    return args


def run_name(args):
    return f"{args.run} ({args.command}, {args.date})"
