#!/usr/bin/env python3
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from run_folder import RunError, arguments, extracted_core, netlist_mark, read_values, run_name, samples_of

SAMPLES = 40
Q_LOW = 0.64
Q_HIGH = 0.78

args = arguments("Q after trim over the mismatch samples", "doc/coquad_q_mismatch.png")

try:
    mark = netlist_mark("schematic", extracted_core(args.run))
    samples = samples_of(read_values(args.run), "q_mismatch", SAMPLES)
except RunError as error:
    raise SystemExit(f"q_mismatch: {error}")

numbers = np.array([value.sample for value in samples])
q = np.array([value.value for value in samples])

figure, axis = plt.subplots(figsize=(6.4, 3.6))
axis.plot(numbers, q, "o", ms=4, color="tab:blue",
          label=f"Q after trim, {q.min():.3f} to {q.max():.3f}, mean {q.mean():.3f}")
axis.axhspan(Q_LOW, Q_HIGH, color="tab:green", alpha=0.08, lw=0)
for bound in (Q_LOW, Q_HIGH):
    axis.axhline(bound, color="tab:red", lw=1.5)
axis.plot([], [], color="tab:red", lw=1.5, label=f"limits {Q_LOW} and {Q_HIGH}")
axis.set_xlim(0, SAMPLES + 1)
axis.set_ylim(0.62, 0.80)
axis.set_xlabel("mismatch sample")
axis.set_ylabel("Q")
axis.grid(True, lw=0.3)
axis.legend(loc="upper left", fontsize=8)
axis.set_title(f"COQUAD Q, {SAMPLES} mismatch samples at tt, {mark}\n{run_name(args)}", fontsize=9)
figure.tight_layout()
figure.savefig(args.output, dpi=90, metadata={"Software": None})
