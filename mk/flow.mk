# ======================================================================
# mk/flow.mk  OpenROAD flow of the control logic
# ======================================================================

FLOW_CORES ?= 2

.PHONY: flow

# Every run starts from an empty build/flow/orfs
flow:
	$(or $(PYTHON),python3) flow/flow_bench.py --out build/flow --cores $(FLOW_CORES)
