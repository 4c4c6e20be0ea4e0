from pathlib import Path

import numpy as np

from .errors import MeasureError


class Table:
    """Vectors of one wrdata file, by name; the first column is the scale."""

    def __init__(self, path, names, vectors):
        self.path = Path(path)
        self.names = names
        self.vectors = vectors

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MeasureError(
                f"{self.path}: no vector {name!r}, the file has {' '.join(self.names)}"
            ) from None


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    A name that heads two adjacent columns is a complex vector (real, then
    imaginary part), a name that heads one column is real.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data (expected a header line and at least one row)")

    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, the header has {len(header)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    data = np.array(rows).T

    names = []
    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise MeasureError(
                f"{path}: {name!r} heads columns apart from each other "
                "(was the file written without wr_singlescale?)"
            )
        width = 1
        while column + width < len(header) and header[column + width] == name:
            width += 1
        if width == 1:
            vectors[name] = data[column]
        elif width == 2:
            vectors[name] = data[column] + 1j * data[column + 1]
        else:
            raise MeasureError(f"{path}: {name!r} heads {width} adjacent columns")
        names.append(name)
        column += width

    # the AC scale may be written as a complex vector with zero imaginary part
    scale = vectors[names[0]].real
    vectors[names[0]] = scale
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{path}: the scale {names[0]!r} does not increase on every row")
    return Table(path, names, vectors)
