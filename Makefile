# ======================================================================
# Makefile  DDR3 DLL build, tests and sign-off
# ======================================================================

PYTHON ?= python3
CORNER ?= tt_1p20V_27C

.PHONY: all test loop loop-cm loop-full range psij model signoff clean

all: cosim

include mk/logic.mk
include mk/tb.mk
include mk/layout.mk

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

# ----------------------------------------------------------------------
# Loop runs outside CI, recorded in the README
# ----------------------------------------------------------------------

# Static skew with CK at the ends of its common-mode range, slow corner
loop-cm: cosim
	signoff sim signoff/dll.toml loop --corner ss_1p14V_105C --at ck_cm=0.3,0.9 \
	    --out build/signoff/loop-cm

# The transistor loop restored five fine steps below its lock code
loop-full: cosim
	signoff sim signoff/dll.toml loop --corner tt_1p20V_27C --at start_steps=-5 \
	    --out build/signoff/loop-full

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
