#!/usr/bin/env python3
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from run_folder import RunError, arguments, extracted_core, netlist_mark, offsets, run_name

SAMPLES = 40
LIMIT_MV = 15

args = arguments("LP offset over the mismatch samples", "doc/coquad_offset.png")

try:
    mark = netlist_mark("schematic", extracted_core(args.run))
    values = np.array(offsets(args.run, SAMPLES))
except RunError as error:
    raise SystemExit(f"offset: {error}")

mean = values.mean()
sigma = values.std(ddof=1)

figure, axis = plt.subplots(figsize=(6.4, 3.6))
counts, _, _ = axis.hist(values, bins=np.arange(-LIMIT_MV - 1, LIMIT_MV + 2, 1.0), color="tab:blue", alpha=0.8)
axis.axvline(mean, color="k", lw=1, label=f"mean {mean:.2f} mV")
for bound in (mean - 3 * sigma, mean + 3 * sigma):
    axis.axvline(bound, color="k", ls="--", lw=1)
axis.plot([], [], color="k", ls="--", lw=1,
          label=f"mean $\\pm$ 3$\\sigma$: {mean - 3 * sigma:.1f} to {mean + 3 * sigma:.1f} mV")
for bound in (-LIMIT_MV, LIMIT_MV):
    axis.axvline(bound, color="tab:red", lw=1.5)
axis.plot([], [], color="tab:red", lw=1.5, label=f"limit $\\pm${LIMIT_MV} mV")
axis.set_xlabel("differential LP offset at code 32 (mV)")
axis.set_ylabel("samples")
axis.set_ylim(0, counts.max() + 2.5)
axis.legend(loc="upper right", fontsize=8)
axis.set_title(f"COQUAD LP offset, {SAMPLES} mismatch samples at tt, {mark}\n{run_name(args)}",
               fontsize=9)
figure.tight_layout()
figure.savefig(args.output, dpi=90, metadata={"Software": None})
