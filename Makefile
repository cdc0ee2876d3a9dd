# ======================================================================
# Makefile  DDR3 DLL build, tests and sign-off
# ======================================================================

PYTHON ?= python3
CORNER ?= tt_1p20V_27C

.PHONY: all test loop range psij model signoff clean

all: cosim

include mk/logic.mk
include mk/tb.mk

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: cosim
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------

loop: cosim
	signoff sim signoff/dll.toml loop --corner $(CORNER)

range:
	signoff sim signoff/dll.toml range --corner $(CORNER)

psij:
	signoff sim signoff/dll.toml psij --corner ss_1p14V_105C

model:
	signoff sim signoff/dll.toml model --corner $(CORNER)

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

signoff: cosim
	signoff run signoff/dll.toml

clean:
	rm -rf build
