from pathlib import Path
from typing import NamedTuple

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
