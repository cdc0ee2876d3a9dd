# ======================================================================
# Makefile  DDR3 DLL build, tests and sign-off
# ======================================================================

PYTHON          ?= python3
CORNER          ?= tt_1p20V_27C
PYTHON_PACKAGES := numpy pytest

.PHONY: all setup python-packages test loop loop-cm loop-full replica-check range psij model duty line-code crossings bringup signoff clean

all: setup

include mk/logic.mk
include mk/tb.mk
include mk/layout.mk
include mk/flow.mk
include mk/crossings.mk
include mk/bringup.mk

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------

# Everything a bench of signoff/dll.toml needs on a fresh machine: the
# Python packages that the project imports, the Verilated logic and the
# interpolator's GDS, whose extracted netlist every analog bench simulates.
setup: python-packages cosim layout

python-packages:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: python-packages cosim
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------

loop: setup
	signoff sim signoff/dll.toml loop --corner $(CORNER)

# ----------------------------------------------------------------------
# Runs outside CI, recorded in the README
# ----------------------------------------------------------------------

# Static skew with CK at the ends of its common-mode range, slow corner
loop-cm: setup
	signoff sim signoff/dll.toml loop --corner ss_1p14V_105C --at ck_cm=0.3,0.9 \
	    --out build/signoff/loop-cm

# The transistor loop restored five fine steps below its lock code
loop-full: setup
	signoff sim signoff/dll.toml loop --corner tt_1p20V_27C --at start_steps=-5 \
	    --out build/signoff/loop-full

# The characterisation's replica delays against 22-CK static runs, at code 8
# and at the lock code, at every corner
replica-check: setup
	signoff sim signoff/dll.toml range --corner tt_1p20V_27C,ss_1p14V_105C,ff_1p26V_m40C \
	    --at fck_mhz=600 --at replica_check_ck=22 -j 3 --out build/signoff/replica-check
	grep "check_" build/signoff/replica-check/spec/range/*/command.log

range: setup
	signoff sim signoff/dll.toml range --corner $(CORNER)

psij: setup
	signoff sim signoff/dll.toml psij --corner ss_1p14V_105C

model: setup
	signoff sim signoff/dll.toml model --corner $(CORNER)

line-code: setup
	signoff sim signoff/dll.toml line_code --corner $(CORNER)

duty: setup
	signoff sim signoff/dll.toml duty --corner $(CORNER) --samples 10

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

signoff: setup
	signoff run signoff/dll.toml
	signoff run signoff/pi.toml

clean:
	rm -rf build
