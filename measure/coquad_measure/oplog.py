from pathlib import Path

from .errors import MeasureError

# ngspice's last resort when the DC operating point fails; a transient operating point can leave
# a common-mode loop or a bias chain unsettled, so every fallback counts
FALLBACK = "Transient op started"


def operating_point_fallbacks(path):
    """Number of analyses in an ngspice log whose DC operating point fell back to a transient one."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if "Circuit:" not in text:
        raise MeasureError(f"{path}: not an ngspice log (no Circuit: line)")
    return sum(FALLBACK in line for line in text.splitlines())
