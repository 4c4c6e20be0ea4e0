# run folder, and the command and date that made it
RUN ?= build/signoff/coquad
RUN_COMMAND ?= signoff run signoff/coquad.toml
RUN_DATE ?= $(shell date -r $(RUN)/report.json +%F 2>/dev/null)
PLOT_ARGS = $(RUN) --command "$(RUN_COMMAND)" --date "$(RUN_DATE)"

.PHONY: plots

plots:
	$(PYTHON) doc/plots/responses.py $(PLOT_ARGS) -o doc/coquad_responses.png
	$(PYTHON) doc/plots/offset.py $(PLOT_ARGS) -o doc/coquad_offset.png
	$(PYTHON) doc/plots/q_mismatch.py $(PLOT_ARGS) -o doc/coquad_q_mismatch.png
	$(PYTHON) doc/plots/performance.py $(PLOT_ARGS) -o doc/performance.rst
