from .errors import MeasureError
from .wrdata import Table, read_wrdata
from .response import Biquad, fit_biquad
from .spectrum import thd
from .loop import Margin, differential_loop_gain, loop_gain, phase_margin

__all__ = [
    "MeasureError",
    "Table",
    "read_wrdata",
    "Biquad",
    "fit_biquad",
    "thd",
    "Margin",
    "differential_loop_gain",
    "loop_gain",
    "phase_margin",
]
