#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from model_bench import GRID_POINTS, read_parameters  # noqa: E402
from model_blocks import BlockError  # noqa: E402

MODEL = ROOT / "model" / "coquad_model.sv"
ARRAYS = (("dac_vg_v", "dac_vg_", 64), ("g1_s", "g1_s_", GRID_POINTS), ("g2_s", "g2_s_", GRID_POINTS))
PER_LINE = 6


def array_text(parameters, prefix, count):
    values = [f"{parameters[f'{prefix}{index:02d}']:.6e}" for index in range(count)]
    rows = [", ".join(values[start:start + PER_LINE]) for start in range(0, count, PER_LINE)]
    return ",\n".join("    " + row for row in rows)


def main():
    parser = argparse.ArgumentParser(description="write a model parameter file into the model's built-in values")
    parser.add_argument("parameters", help="model_params.txt of the model bench, or CORNER.params of make sweep")
    parser.add_argument("--run", required=True, help="the run that measured them, for the model's comment")
    args = parser.parse_args()

    try:
        parameters = read_parameters(args.parameters)
    except (BlockError, OSError) as error:
        sys.exit(f"set_defaults: {error}")
    text = MODEL.read_text()
    placed = set()

    def scalar(match):
        name = match.group(2)
        if name not in parameters:
            return match.group(0)
        placed.add(name)
        return f"{match.group(1)}{name} = {parameters[name]:.6e};"

    text = re.sub(r"^(  real )(\w+) = [-+0-9.eE]+;", scalar, text, flags=re.M)
    for variable, prefix, count in ARRAYS:
        pattern = re.compile(r"(  real " + variable + r" \[[^\]]+\] = '\{[^\n]*\n)(.*?)(\n  \};)", re.S)
        if not pattern.search(text):
            sys.exit(f"set_defaults: no initialiser of {variable} in {MODEL}")
        text = pattern.sub(lambda match: match.group(1) + array_text(parameters, prefix, count) + match.group(3), text)
        placed.update(f"{prefix}{index:02d}" for index in range(count))
    missing = sorted(set(parameters) - placed)
    if missing:
        sys.exit(f"set_defaults: not in the model: {' '.join(missing)}")

    comment = re.compile(r"(  // Built-in values are those of the model bench at tt, )[^\n]*\n(  // )[^\n]*\n")
    if not comment.search(text):
        sys.exit(f"set_defaults: no comment on the built-in values in {MODEL}")
    text = comment.sub(lambda match: f"{match.group(1)}{args.run},\n{match.group(2)}with coquad_int1 extracted"
                       " from its layout. Written by model/set_defaults.py. Every one is replaced at time 0\n", text, 1)
    MODEL.write_text(text)


if __name__ == "__main__":
    main()
