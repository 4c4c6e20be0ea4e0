#!/usr/bin/env python3
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coquad_measure.errors import MeasureError
from coquad_measure.wrdata import read_wrdata
from run_folder import CORNERS, RunError, arguments, extracted_core, kept_code, netlist_mark, run_name

OUTPUTS = (("lp", "LP"), ("bp", "BP"), ("hp", "HP"))

args = arguments("LP, BP and HP magnitude at the kept trim code, every corner",
                 "doc/coquad_responses.png")

try:
    mark = netlist_mark("schematic", extracted_core(args.run))
    records = []
    for corner in CORNERS:
        code, path = kept_code(args.run / "spec" / "trim" / corner)
        table = read_wrdata(path)
        records.append((corner, code, table))
except (RunError, MeasureError) as error:
    raise SystemExit(f"responses: {error}")

figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
for axis, (vector, label) in zip(axes, OUTPUTS):
    for corner, code, table in records:
        gain = np.abs(table[vector] / table["in"])
        axis.semilogx(table.scale, 20 * np.log10(gain), label=f"{corner}, code {code}")
    axis.axvspan(0.97e6, 1.03e6, color="0.85", lw=0)
    axis.set_ylabel(f"{label} (dB)")
    axis.set_ylim(-70, 6)
    axis.grid(True, which="both", lw=0.3)
axes[0].legend(loc="lower left", fontsize=8)
axes[-1].set_xlabel("frequency (Hz), grey band: f0 limits")
figure.suptitle(f"COQUAD responses at the kept trim code, {mark}\n{run_name(args)}", fontsize=9)
figure.tight_layout()
figure.savefig(args.output, dpi=90, metadata={"Software": None})
