# ======================================================================
# mk/layout.mk  Interpolator layout and its picture
# ======================================================================

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS     := build/gds/pi.gds
LAYOUT_PLOT    := doc/plots/pi_layout.png

.PHONY: layout layout-plot klayout-python

# ======================================================================
# GDS
# ======================================================================

# build/gds/pi.gds is written here, by layout/pi_layout.py. It always
# reruns, since the script also reads the kit's PCells.
layout: klayout-python
	mkdir -p $(dir $(LAYOUT_GDS))
	$(KLAYOUT_PYTHON) layout/pi_layout.py $(LAYOUT_GDS)

klayout-python:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set PYTHON_EXE (or KLAYOUT_PYTHON) to a Python with the klayout module"; exit 1; }
	@$(KLAYOUT_PYTHON) -c 'import klayout.db, klayout.lay' 2> /dev/null || \
	    { echo "layout: $(KLAYOUT_PYTHON) has no klayout module"; exit 1; }

# ======================================================================
# Picture
# ======================================================================

# doc/plots/pi_layout.png is written here, by layout/pi_plot.py.
layout-plot: layout
	mkdir -p $(dir $(LAYOUT_PLOT))
	$(KLAYOUT_PYTHON) layout/pi_plot.py $(LAYOUT_GDS) $(LAYOUT_PLOT)
