#!/usr/bin/env python3
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

from run_folder import RunError, arguments, extracted_core, netlist_mark, read_values, run_name


def read_rows(config):
    """Specification rows of a signoff configuration, those of its include first."""
    try:
        text = config.read_text()
    except OSError as error:
        raise RunError(f"{config}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{config}: {error}") from None
    rows = []
    if "include" in data:
        rows += read_rows(Path(data["include"]))
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise RunError(f"{config}: a [[spec]] row lacks its name or figure")
        if not ("min" in row or "max" in row or row.get("stretch")):
            raise RunError(f"{config}: row {row['name']} has no limit and is not a printed stretch row")
        rows.append(row)
    return rows


def number(value):
    return f"{value:.4g}"


def limit(row):
    if "min" not in row and "max" not in row:
        return "printed"
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    else:
        text = f"at most {number(row['max'])}"
    return text + " (stretch)" if row.get("stretch") else text


def worst(row, values):
    """The value nearest its limit, the first one on a tie; the largest of a printed row."""
    if "min" not in row and "max" not in row:
        return max(values, key=lambda value: value.value)

    def margin(value):
        margins = []
        if "min" in row:
            margins.append(value.value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value.value)
        return min(margins)
    return min(values, key=margin)


def marks(values, core):
    return ", ".join(sorted({netlist_mark(value.netlist, core) for value in values}))


def table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return out + [""]


def corner_lines(rows, values, core):
    lines = []
    conditioned = []
    untypical = []
    for row in rows:
        found = [value for value in values if value.row == row["name"]]
        unit = row.get("unit", "")
        if not found:
            lines.append([f"``{row['name']}``", row.get("about", ""), limit(row),
                          "not measured", "", "", unit, "", ""])
            continue
        typical = [value for value in found if value.where == "tt"]
        if any(value.conditions for value in found):
            conditioned.append(row["name"])
        elif not typical:
            corners = sorted({value.corner for value in found})
            untypical.append(f"``{row['name']}`` at {' and '.join(corners)}")
        lines.append([
            f"``{row['name']}``",
            row.get("about", ""),
            limit(row),
            number(min(value.value for value in found)),
            number(typical[0].value) if len(typical) == 1 else "",
            number(max(value.value for value in found)),
            unit,
            worst(row, found).where,
            marks(found, core),
        ])
    return lines, conditioned, untypical


def mismatch_lines(rows, values, core):
    lines = []
    for row in rows:
        found = [value for value in values if value.row == row["name"]]
        unit = row.get("unit", "")
        name = f"``{row['name']}``"
        if not found:
            lines.append([name, row.get("about", ""), limit(row), "not measured", unit, ""])
            continue
        mark = marks(found, core)
        count = row["samples"]

        if row.get("statistic") == "3sigma":
            if len(found) != 2:
                raise RunError(f"row {row['name']}: expected the two 3 sigma bounds, found {len(found)}")
            low, high = sorted(value.value for value in found)
            lines.append([name, f"mean over {count} samples", "", number((low + high) / 2), unit, mark])
            lines.append([name, f"3 sigma over {count} samples", "", number((high - low) / 2), unit, mark])
            lines.append([name, "mean minus and plus 3 sigma", limit(row),
                          f"{number(low)} and {number(high)}", unit, mark])
            continue
        if "statistic" in row:
            raise RunError(f"row {row['name']}: statistic {row['statistic']!r} is not tabulated here")

        samples = [value for value in found if value.sample is not None]
        if len(samples) != count or len({value.sample for value in samples}) != count:
            raise RunError(f"row {row['name']}: expected {count} samples, found {len(samples)}")
        figures = [value.value for value in samples]
        least = min(samples, key=lambda value: value.value)
        greatest = max(samples, key=lambda value: value.value)
        if "min" in row:
            lines.append([name, f"least of {count} ({least.where})", limit(row), number(least.value), unit, mark])
        if "max" in row:
            lines.append([name, f"greatest of {count} ({greatest.where})", limit(row),
                          number(greatest.value), unit, mark])
        lines.append([name, f"mean and sigma of {count}", "",
                      f"{number(statistics.mean(figures))} and {number(statistics.stdev(figures))}",
                      unit, mark])
    return lines


def main():
    args = arguments("performance table of a signoff run", "doc/performance.rst", config=True)
    config = args.config
    try:
        rows = read_rows(config)
        values = read_values(args.run)
        core = extracted_core(args.run)
    except RunError as error:
        sys.exit(f"performance: {error}")

    names = {row["name"] for row in rows}
    unknown = sorted({value.row for value in values} - names)
    if unknown:
        sys.exit(f"performance: rows {', '.join(unknown)} of the run are not in {config}")

    corner_rows = [row for row in rows if "samples" not in row]
    sample_rows = [row for row in rows if "samples" in row]
    try:
        corners, conditioned, untypical = corner_lines(corner_rows, values, core)
        samples = mismatch_lines(sample_rows, values, core)
    except RunError as error:
        sys.exit(f"performance: {error}")

    notice = (f"Generated by doc/plots/performance.py from the run folder {args.run} "
              f"({args.command}, {args.date}), with the limits of {config}. Run make plots to "
              "write it again instead of editing it.")
    lines = textwrap.wrap(notice, 96)
    out = [".. " + lines[0]] + ["   " + line for line in lines[1:]] + [""]
    caption = f"Figures of the run {run_name(args)}, tabulated by doc/plots/performance.py."
    if core:
        caption += (" \"Extracted core\" means that coquad_int1 was simulated from the netlist "
                    "extracted from its layout and every other block from its schematic.")
    out += textwrap.wrap(caption, 100) + [""]
    out += table("Specification rows at the corners",
                 ["Row", "Parameter", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Worst at", "Netlist"],
                 corners)
    if conditioned:
        listed = ", ".join(f"``{name}``" for name in conditioned)
        out += textwrap.wrap(f"Rows taken at several supplies and temperatures at each corner "
                             f"({listed}) have no single typical figure, and their minimum and "
                             "maximum cover every combination.", 100) + [""]
    if untypical:
        out += textwrap.wrap(f"Rows taken at one corner other than tt ({', '.join(untypical)}) "
                             "have no typical figure.", 100) + [""]
    out += table("Mismatch, fixed-seed samples at tt",
                 ["Row", "Figure", "Limit", "Value", "Unit", "Netlist"], samples)
    args.output.write_text("\n".join(out))


if __name__ == "__main__":
    main()
