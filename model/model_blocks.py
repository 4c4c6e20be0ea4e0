import math
import re
from pathlib import Path

import numpy as np

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
TRIODE_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class BlockError(Exception):
    """A block figure that cannot be read or fitted from what the decks gave."""


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise BlockError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def spice_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path):
    """{name: (ports, body lines)} of every .subckt in a SPICE file, names in lower case."""
    cells = {}
    current = None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BlockError(f"{path}: .subckt {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BlockError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise BlockError(f"{path}: .subckt {current} is never closed")
    return cells


def cell(cells, name):
    try:
        return cells[name.lower()]
    except KeyError:
        raise BlockError(f"no subcircuit {name} in the netlist, it has {' '.join(sorted(cells))}") from None


def split_instance(line):
    """Nodes, model and parameters of an X instance line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = spice_number(value)
    if len(positional) < 2:
        raise BlockError(f"instance without nodes and model: {line}")
    return positional[:-1], positional[-1].lower(), parameters


def triode_halves(cells, name, suffix):
    """The two triode halves of an integrator cell, renamed for the triode deck.

    Ports XP, XN and VG become xp<suffix>, xn<suffix> and vg, VSS becomes ground,
    and the midpoint becomes mid<suffix>.
    """
    ports, body = cell(cells, name)
    halves = []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        nodes, model, _ = split_instance(line)
        if model == TRIODE_MODEL and len(nodes) == 4 and nodes[1].upper() == "VG":
            halves.append(line)
    if len(halves) != 2:
        raise BlockError(f"{name}: expected two {TRIODE_MODEL} halves with their gate on VG, found {len(halves)}")

    renamed = []
    ends = set()
    for index, line in enumerate(halves):
        words = line.split()
        nodes, _, _ = split_instance(line)
        mapped = []
        for node in nodes:
            upper = node.upper()
            if upper in ("XP", "XN"):
                mapped.append(f"{node.lower()}{suffix}")
                ends.add(upper)
            elif upper == "VG":
                mapped.append("vg")
            elif upper == "VSS":
                mapped.append("0")
            elif node in ports:
                raise BlockError(f"{name}: triode half on port {node}: {line}")
            else:
                mapped.append(f"mid{suffix}")
        renamed.append(" ".join([f"xr{suffix}{index}"] + mapped + words[len(nodes) + 1:]))
    if ends != {"XP", "XN"}:
        raise BlockError(f"{name}: the triode halves do not reach both XP and XN")
    return renamed


def node_capacitance(lines, node, partner=None):
    """MIM units ({(w, l): count}) and other capacitance (F, per side) on one node.

    A capacitor to the partner node of a differential pair counts twice, because the
    partner moves the other way; any other net is taken as still.
    """
    node = node.lower()
    partner = partner.lower() if partner else None
    units = {}
    other = 0.0
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith("c"):
            if len(words) < 4:
                raise BlockError(f"capacitor without a value: {line}")
            ends = [words[1].lower(), words[2].lower()]
            if node not in ends:
                continue
            far = ends[1] if ends[0] == node else ends[0]
            value = spice_number(words[3])
            other += 2 * value if far == partner else value
        elif first.startswith("x"):
            nodes, model, parameters = split_instance(line)
            if model != MIM_MODEL or node not in (n.lower() for n in nodes):
                continue
            if "w" not in parameters or "l" not in parameters:
                raise BlockError(f"MIM unit without w and l: {line}")
            size = (parameters["w"], parameters["l"])
            units[size] = units.get(size, 0) + int(round(parameters.get("m", 1)))
    return units, other


def conductance_table(vg, g, start, step, points):
    """Conductance (S) on a uniform gate-voltage grid, interpolated in log from a sweep."""
    vg = np.asarray(vg, float)
    g = np.asarray(g, float)
    if vg.ndim != 1 or vg.shape != g.shape or len(vg) < 2:
        raise BlockError("triode table: gate voltages and conductances differ in shape")
    if np.any(np.diff(vg) <= 0):
        raise BlockError("triode table: the gate voltage does not rise through the sweep")
    grid = start + step * np.arange(points)
    if grid[0] < vg[0] or grid[-1] > vg[-1]:
        raise BlockError(f"triode table: the sweep spans {vg[0]:.4g} to {vg[-1]:.4g} V, "
                         f"the grid {grid[0]:.4g} to {grid[-1]:.4g} V")
    if not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise BlockError("triode table: a conductance is not positive")
    return np.exp(np.interp(grid, vg, np.log(g)))


def table_conductance(table, start, step, vg):
    """Log-linear interpolation in a grid table, as the model does it."""
    position = (vg - start) / step
    index = int(np.clip(np.floor(position), 0, len(table) - 2))
    share = position - index
    return float(np.exp((1 - share) * np.log(table[index]) + share * np.log(table[index + 1])))


def read_echoes(text, prefix):
    """{name: value} of every "name = number" line whose name starts with prefix."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*({re.escape(prefix)}\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{match.group(1)}: {match.group(2)!r} is not a number") from None
    return values


def at(frequency, values, target):
    """The value at the point of a sweep nearest to the target frequency."""
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[index] / target)) > 0.05:
        raise BlockError(f"no sweep point near {target:.4g} Hz (nearest {frequency[index]:.4g} Hz)")
    return values[index]
