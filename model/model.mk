# the model at all 64 codes and every corner, with block parameters from the model bench
.PHONY: sweep

sweep: build layout
	$(PYTHON) model/sweep.py --rst doc/sweep.rst --png doc/f0_vs_code.png
