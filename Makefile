# grus-settle: build, the main wake-up run, and the tests that CI runs.
#   make sim    the wake-up run at tt (pd release, bias start, calibration
#               through d_cosim, then the 0.5 V step), printing its figures
#   make test   what CI runs: build (gs_cal, the drawn cells), pytest, the
#               whole sign-off, the pending list
#   make layout gs_ota and gs_rztrim drawn: build/gds/*.gds (Magic)
PYTHON ?= python3
VVP    := build/gs_cal.vvp build/gs_cal_pair.vvp

.PHONY: all rtl sim test pytest signoff gmid clean layout layout-png

# Python with KLayout's module (layout/png.py runs in klayout itself)
PYTHON_EXE ?= $(PYTHON)

all: rtl

rtl: $(VVP)

# gs_cal for ngspice's d_cosim (Icarus, simulation="ivlng"); the decks load it
# from $ROOT/build/
build/gs_cal.vvp: rtl/gs_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/gs_cal.sv

# two gs_cal for the chained-wake bench (benches/wake2.sp)
build/gs_cal_pair.vvp: benches/gs_cal_pair.sv rtl/gs_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s gs_cal_pair benches/gs_cal_pair.sv rtl/gs_cal.sv

sim: rtl
	signoff sim signoff/stage.toml wake --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

# signoff's last line is the verdict; only SIGNOFF PASS is signed off.
# The drawn cells first: each alone (DRC, LVS, extraction, its own row and
# the layout fault), then the stage on their extracted netlists.
signoff: rtl layout
	signoff run signoff/rztrim.toml
	signoff run signoff/ota.toml
	signoff run signoff/stage.toml; rc=$$?; \
	echo "== signoff/pending: every figure or part not met yet =="; \
	cat signoff/pending; exit $$rc

test: rtl layout pytest signoff

# gm/ID tables (gmid/*.csv, gmid/summary.md) from the kit's models
gmid:
	$(PYTHON) tools/gmid.py

# gs_ota and gs_rztrim drawn through Magic (layout/core.py):
# build/gds/gs_ota.gds, build/gds/gs_rztrim.gds
layout:
	$(PYTHON_EXE) layout/core.py

# the pictures doc/layout_gs_ota.png and doc/layout_gs_rztrim.png
layout-png: layout
	klayout -zz -r layout/png.py -rd cells="gs_ota gs_rztrim" -rd out=doc

clean:
	rm -rf build
