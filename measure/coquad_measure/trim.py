from pathlib import Path
from typing import NamedTuple

import numpy as np

from .errors import MeasureError
from .response import fit_biquad
from .wrdata import read_wrdata

SIDES = ("low", "high")


class Candidate(NamedTuple):
    code: int
    f0: float
    q: float
    lp_gain: float
    bp_gain: float
    hp_gain: float


def nearer(candidates, target):
    """The candidate whose f0 lies nearest the target; the first one on a tie."""
    if not candidates:
        raise MeasureError("trim: no candidate code")
    return min(candidates, key=lambda candidate: abs(candidate.f0 - target))


def read_codes(path):
    path = Path(path)
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        codes = [int(round(float(field))) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: a code is not a number") from None
    if len(codes) != 2 or not all(0 <= code <= 63 for code in codes):
        raise MeasureError(f"{path}: expected two codes from 0 to 63, read {fields}")
    return codes


def fit_file(path, code):
    table = read_wrdata(path)
    reference = table["in"]
    hp = table["hp"] / reference if "hp" in table else None
    fit = fit_biquad(table.scale, table["lp"] / reference, table["bp"] / reference, hp)
    return Candidate(code, fit.f0, fit.q, fit.lp_gain, fit.bp_gain, fit.hp_gain)


def keep(folder, target):
    """The side ("low" or "high") and the candidate that the trim keeps, from
    trim_codes.txt, trim_low.txt and trim_high.txt in the run folder."""
    folder = Path(folder)
    codes = read_codes(folder / "trim_codes.txt")
    candidates = [fit_file(folder / f"trim_{side}.txt", code) for side, code in zip(SIDES, codes)]
    best = nearer(candidates, target)
    return SIDES[candidates.index(best)], best


def coded_record(path, code):
    """One wrdata record whose code column must hold code throughout."""
    table = read_wrdata(path)
    recorded = table["code"]
    if np.any(np.abs(recorded - code) > 1e-6):
        raise MeasureError(f"{table.path}: recorded at code {recorded[0]:g}, trim_codes.txt gives {code}")
    return table


def coded_records(folder, stem):
    """The records STEM_low.txt and STEM_high.txt of the run folder, by side, each checked
    against the code that trim_codes.txt gives its side. Both must be there and carry their
    own code, whichever side the trim keeps."""
    folder = Path(folder)
    records = {}
    for side, code in zip(SIDES, read_codes(folder / "trim_codes.txt")):
        records[side] = coded_record(folder / f"{stem}_{side}.txt", code)
    return records


def gain_db_at(path, freq, name="lp"):
    """Gain in dB of one AC response over the input at freq, interpolated in log frequency."""
    table = read_wrdata(path)
    f = table.scale
    response = table[name] / table["in"]
    if response.dtype.kind != "c":
        raise MeasureError(f"{table.path}: {name} is real, an AC record is needed")
    if not f[0] * (1 - 1e-9) <= freq <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"{table.path}: {freq:.4g} Hz lies outside the data, {f[0]:.4g} Hz to {f[-1]:.4g} Hz")
    magnitude = np.maximum(np.abs(response), 1e-30)
    return float(np.interp(np.log(freq), np.log(f), 20 * np.log10(magnitude)))
