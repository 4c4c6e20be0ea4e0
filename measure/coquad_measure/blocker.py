from typing import NamedTuple

import numpy as np

from .errors import MeasureError
from .spectrum import thd, tone

# the record without the blocker may carry at most this share of it, so a swapped pair fails
LEAK = 1e-3


class Blocker(NamedTuple):
    lp_gain_db: float
    lp_alone_db: float
    lp_shift_db: float
    hp_thd_db: float
    hp_blocker_gain_db: float


def gain_db(ratio):
    return 20 * np.log10(max(abs(ratio), 1e-30))


class _Record:
    """One transient record (in, lp, hp) over the last whole periods of the tone."""

    def __init__(self, table, tone_freq, blocker_freq, periods):
        self.table = table
        self.t = table.scale
        vectors = []
        for name in ("in", "lp", "hp"):
            vector = table[name]
            if vector.dtype.kind == "c":
                raise MeasureError(f"{table.path}: {name} is complex, a transient record is needed")
            vectors.append(vector)
        self.vin, self.lp, self.hp = vectors
        cycles = periods * blocker_freq / tone_freq
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise MeasureError(
                f"blocker: {periods} periods of {tone_freq:.4g} Hz hold {cycles:.6g} periods of "
                f"{blocker_freq:.4g} Hz, not a whole number"
            )
        self.cycles = int(round(cycles))
        self.stop = self.t[-1]
        self.start = self.stop - periods / tone_freq

    def tone(self, vector, freq):
        return tone(self.t, vector, freq, self.start, self.stop)

    def gain(self, freq):
        drive = self.tone(self.vin, freq)
        if abs(drive) < 1e-9:
            raise MeasureError(f"{self.table.path}: no {freq:.4g} Hz tone in the input")
        return self.tone(self.lp, freq) / drive


def blocker(with_blocker, alone, tone_freq, blocker_freq, periods=1):
    """Low-pass gain of the tone with the blocker against its gain alone, and the distortion
    and gain of the blocker at the high-pass output, from two transient records that hold
    in, lp and hp. Both are measured over their last periods of the tone, where each
    harmonic and mixing product of the two tones falls on a bin of its own."""
    loud = _Record(with_blocker, tone_freq, blocker_freq, periods)
    quiet = _Record(alone, tone_freq, blocker_freq, periods)

    drive = loud.tone(loud.vin, blocker_freq)
    if abs(drive) < 1e-6:
        raise MeasureError(f"{with_blocker.path}: no {blocker_freq:.4g} Hz blocker in the input")
    leak = abs(quiet.tone(quiet.vin, blocker_freq))
    if leak > LEAK * abs(drive):
        raise MeasureError(
            f"{alone.path}: the input carries {leak:.3g} V of the {blocker_freq:.4g} Hz blocker, "
            f"a record without it may carry {LEAK * abs(drive):.3g} V"
        )

    lp_gain_db = gain_db(loud.gain(tone_freq))
    lp_alone_db = gain_db(quiet.gain(tone_freq))
    hp_thd_db, _ = thd(loud.t, loud.hp, blocker_freq, loud.cycles)
    hp_gain_db = gain_db(loud.tone(loud.hp, blocker_freq) / drive)
    return Blocker(lp_gain_db, lp_alone_db, lp_gain_db - lp_alone_db, hp_thd_db, hp_gain_db)
