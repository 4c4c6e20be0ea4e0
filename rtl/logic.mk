.PHONY: logic flow

# trim bench through the model and reset tests, in build/logic
logic:
	sh rtl/logic_bench.sh

# stock ORFS flow of coquad_trim on sky130hd, in build/flow
flow:
	sh flow/run_flow.sh
