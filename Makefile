# grus-settle: build, the main wake-up run, and the tests that CI runs.
#   make sim    the wake-up run at tt (pd release, bias start, calibration
#               through d_cosim, then the 0.5 V step), printing its figures
#   make test   what CI runs: build, pytest, the whole sign-off, the pending list
#   make sweep  outside CI: the sweep bench (the 0.5 V step at every trim code)
#               and the ota bench at tt, ss_cold and ff_hot, into doc/sweep.md
PYTHON ?= python3
VVP    := build/gs_cal.vvp build/gs_cal_pair.vvp

.PHONY: all rtl sim test pytest signoff sweep gmid clean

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

# signoff's last line is the verdict; only SIGNOFF PASS is signed off
signoff: rtl
	signoff run signoff/stage.toml; rc=$$?; \
	echo "== signoff/pending: every figure or part not met yet =="; \
	cat signoff/pending; exit $$rc

test: rtl pytest signoff

# The sweep bench is named by no row, so `signoff run` leaves it out (its
# note says so); here it runs with the ota bench (phase margin per code) one
# bench at a time (-j 1: the sweep runs 4 ngspice processes itself).
SWEEP_CORNERS := tt,ss_cold,ff_hot
SWEEP_SIM := signoff sim signoff/stage.toml sweep ota --corner $(SWEEP_CORNERS) --samples 0
SWEEP_REV = commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells stage benches || echo ' with uncommitted changes')
sweep: rtl
	$(SWEEP_SIM) -j 1 --out build/sweep
	$(PYTHON) tools/sweep_table.py build/sweep "$(SWEEP_REV), $(SWEEP_SIM)" > build/sweep/sweep.md
	cp build/sweep/sweep.md doc/sweep.md

# gm/ID tables (gmid/*.csv, gmid/summary.md) from the kit's models
gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build
