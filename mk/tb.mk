# ======================================================================
# mk/tb.mk  Logic testbench and reset test
# ======================================================================

TB_PYTHON ?= $(or $(PYTHON),python3)
TB_OUT    ?= build/logic/bench

.PHONY: logic

# ======================================================================
# Logic bench
# ======================================================================

# The bench builds its Icarus images in its own folder on every run, so
# a changed rtl/ or tb/ never meets a stale image.
logic:
	rm -rf $(TB_OUT)
	$(TB_PYTHON) tb/logic_bench.py --out $(TB_OUT)
