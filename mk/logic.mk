# ======================================================================
# mk/logic.mk  Logic co-simulation library and behavioural loop
# ======================================================================

LOGIC_RTL     := rtl/dll_ctrl.sv rtl/dll_ctrl_cosim.sv
LOGIC_COSIM   := build/cosim/dll_ctrl_cosim.so
LOGIC_DECKS   := build/logic/behavioural
LOGIC_NGSPICE ?= ngspice
LOGIC_JOBS    ?= 2
LOGIC_PYTHON  ?= $(or $(PYTHON),python3)

.PHONY: cosim behavioural

# ======================================================================
# d_cosim library
# ======================================================================

cosim: $(LOGIC_COSIM)

# vlnggen names its output after a .v source. With .sv sources it writes
# .so and _obj_dir in its working directory, so the library is renamed.
# ngspice exits 0 when Verilator fails, so the missing .so is the error.
$(LOGIC_COSIM): $(LOGIC_RTL)
	rm -rf build/cosim/_obj_dir build/cosim/.so $@
	mkdir -p build/cosim
	cd build/cosim && $(LOGIC_NGSPICE) vlnggen -- --top-module dll_ctrl_cosim \
	    $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# ======================================================================
# Behavioural loop
# ======================================================================

# The closure compiles the Icarus plant into its own folder
behavioural: $(LOGIC_COSIM)
	rm -rf $(LOGIC_DECKS)
	$(LOGIC_PYTHON) benches/behavioural/closure.py $(LOGIC_DECKS) --jobs $(LOGIC_JOBS)
