# grus-settle: build, the main wake-up run, and the tests that CI runs.
#   make sim    the wake-up run at tt (pd release, bias start, calibration
#               through d_cosim, then the 0.5 V step), printing its figures
#   make test   what CI runs: the Python packages (make deps), build (gs_cal,
#               the drawn cells), pytest, the whole sign-off, the pending list
#   make deps   the Python packages that the tests, the noisy records and the
#               plots import (pinned, from PyPI)
#   make layout gs_ota and gs_rztrim drawn: build/gds/*.gds (Magic)
#   make flow   gs_cal through the kit's OpenROAD flow (flow/run.sh) in
#               build/flow; its final GDS as build/gds/gs_cal.gds
#   make flow-png  its picture, doc/layout_gs_cal.png
# Records outside CI (each writes its page in doc/, its logs in build/):
#   make model-params  the model's parameters fitted at tt, ss_cold and
#                   ff_hot, committed in model/params (the model bench reads
#                   them)
#   make mst        the OTA's MST Rz (class AB, gs_ota's Cc) against the trim
#                   span and make sweep's fastest code, every corner and
#                   crossing (doc/mst.md)
#   make crossings  each block's bench, the wake, the loop and the model at
#                   the crossings, each wake code against its window
#                   (doc/crossings.md)
#   make mismatch   SAMPLES (30; at least 2) fixed-seed samples of wake and loop at
#                   MCORNERS (tt ss_cold) (doc/mismatch.md); NOISE=1: the
#                   noisy wake and its loop margin (doc/mismatch_noise.md)
#   make decision   the decision's noise budget at the corners and crossings
#   make sweep      the sweep bench (the 0.5 V step at every trim code)
#                   and the ota bench at tt, ss_cold and ff_hot, and the
#                   chain sweep (stage 1's codes with stage 2 running)
#                   (doc/sweep.md)
PYTHON ?= python3
# the Python packages that the tests, the noisy records and the plots import
PIP_PKGS = pytest==9.2.0 numpy==2.4.6 matplotlib==3.11.2
VVP    := build/gs_cal.vvp build/gs_cal_pair.vvp
# the crossings of the specification's ranges (crossings/crossings.toml)
XCORNERS := x_ss_hot,x_ff_lowv,x_ss_rclo,x_ff_rchi
comma := ,
SAMPLES ?= 30
MCORNERS ?= tt ss_cold
MJOBS ?= 3
# what made a record: the commit (dirty if the tree differs) and the date
RUNID = $(shell git describe --always --dirty 2>/dev/null || echo unknown), $(shell date -u +%Y-%m-%d)

.PHONY: all deps rtl sim test pytest signoff gmid clean layout layout-png flow flow-png mst crossings mismatch sweep datasheet decision calstats model-params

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

sim: rtl layout
	signoff sim signoff/stage.toml wake --corner tt --samples 0

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore $(PIP_PKGS)

pytest: deps
	$(PYTHON) -m pytest -q tests

# signoff's last line is the verdict; only SIGNOFF PASS is signed off.
# The chain (signoff/chain.toml: two stages waking together, the longest
# simulation) starts first and runs beside the rest on three cores; then
# the drawn cells, each alone (DRC, LVS, extraction, its own row and the
# layout fault), and the stage on their extracted netlists. Each
# configuration's output is printed whole; all must pass.
signoff: rtl layout
	@mkdir -p build
	signoff run signoff/chain.toml -j 3 > build/signoff-chain.log 2>&1 & cpid=$$!; \
	signoff run signoff/rztrim.toml && signoff run signoff/ota.toml; crc0=$$?; \
	signoff run signoff/stage.toml; rc=$$?; \
	wait $$cpid; crc=$$?; \
	echo "== signoff run signoff/chain.toml (run beside the others): =="; cat build/signoff-chain.log; \
	echo "== signoff/pending: every figure or part not met yet =="; \
	cat signoff/pending; [ $$crc0 -eq 0 ] && [ $$rc -eq 0 ] && [ $$crc -eq 0 ]

# pytest runs beside the sign-off (one core of eight; its log is printed
# after the sign-off's): both must pass
test: deps rtl layout
	@mkdir -p build
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pid=$$!; \
	$(MAKE) --no-print-directory signoff; rc=$$?; \
	wait $$pid; prc=$$?; \
	echo "== pytest (run beside the sign-off): exit $$prc =="; cat build/pytest.log; \
	[ $$rc -eq 0 ] && [ $$prc -eq 0 ]

# The mstop bench at the three sign-off corners and the four crossings, with
# the schematic (it probes devices); the wake's code from any wake log in
# build/crossings or build/wake. Two simulations at once. Each corner's MST
# code is judged against make sweep's fastest code of the 0.5 V step there,
# MST_FASTEST (doc/sweep.md at tt, ss_cold, ff_hot; doc/sweep_crossings.md at
# the crossings).
MST_FASTEST ?= tt=10,ss_cold=11,ff_hot=9,x_ss_hot=5,x_ff_lowv=10,x_ss_rclo=15,x_ff_rchi=2
mst: rtl
	mkdir -p build/mst
	signoff sim signoff/stage.toml mstop --corner tt,ss_cold,ff_hot --schematic \
	  -j 2 --out build/mst/signoff > build/mst/mst.log 2>&1; \
	signoff sim crossings/crossings.toml mstop --corner $(XCORNERS) --schematic \
	  -j 2 --out build/mst/crossings >> build/mst/mst.log 2>&1; \
	$(PYTHON) tools/simlog.py mst build/mst/mst.log \
	  --wake $(wildcard build/crossings/crossings.log build/wake/*.log) \
	  --fastest $(MST_FASTEST) --out doc/mst.md --run "make mst, $(RUNID); schematic"

# The model's parameters at the three sign-off corners (benches/model.py
# fit, the bench modelfit: its OTA, tail, strobe, bias and decision decks),
# committed as model/params/CORNER.txt, which the model bench reads in CI.
# Run it after a change to anything the fit reads (benches/model.py,
# FIT_SOURCES): pytest (tests/test_model_params.py) fails until then.
model-params: rtl layout
	mkdir -p build/modelfit model/params
	signoff sim signoff/stage.toml modelfit --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/modelfit/signoff > build/modelfit/modelfit.log 2>&1 \
	  || { tail -20 build/modelfit/modelfit.log; exit 2; }
	for c in tt ss_cold ff_hot; do \
	  { echo "# generated by make model-params (benches/model.py fit, the bench modelfit), $(RUNID); do not edit"; \
	    cat build/modelfit/signoff/spec/modelfit/$$c/model/model_params.txt; } > model/params/$$c.txt \
	    || exit 2; \
	done

# Each block's shortest bench, the wake, the loop and the model (its
# noiseless landing against its own transistor wake, row model_landing) at
# the four crossings, once, the model with its parameters fitted at each
# crossing first (the bench modelfit into build/crossings/params, which
# MODEL_PARAMS_DIR names); three simulations at once (the model bench runs
# MODEL_JOBS ngspice processes itself, default 2). The page gives each
# crossing's wake code against its window, XWINDOWS: make sweep's at the
# crossings (doc/sweep_crossings.md); a code outside it fails the target.
XWINDOWS ?= x_ss_hot=5-10,x_ff_lowv=10-15,x_ss_rclo=15-15,x_ff_rchi=2-6
crossings: rtl layout
	mkdir -p build/crossings/params
	signoff sim crossings/crossings.toml modelfit --corner $(XCORNERS) --samples 0 -j 2 \
	  --out build/crossings/fit > build/crossings/fit.log 2>&1; \
	for c in $(subst $(comma), ,$(XCORNERS)); do \
	  cp build/crossings/fit/spec/modelfit/$$c/model/model_params.txt build/crossings/params/$$c.txt \
	    || { echo "crossings: the model's fit at $$c left no parameters (build/crossings/fit.log)"; exit 2; }; \
	done
	MODEL_PARAMS_DIR=$(CURDIR)/build/crossings/params \
	signoff sim crossings/crossings.toml ota bias tgate comp rztrim strobe pd wake loop model \
	  --corner $(XCORNERS) --samples 0 -j 3 --out build/crossings/signoff \
	  > build/crossings/crossings.log 2>&1; \
	$(PYTHON) tools/simlog.py crossings build/crossings/crossings.log --window $(XWINDOWS) \
	  --out doc/crossings.md --run "make crossings, $(RUNID); gs_ota and gs_rztrim extracted, the rest schematic"

# SAMPLES fixed-seed mismatch samples of wake and loop at tt and ss_cold;
# three simulations at once. NOISE=1: the noisy wake (benches/wakenoise.py:
# the circuit's noise as seeded sources sized from .noise, each sample with
# its own fixed noise seed) and the loop's margin at the code it chose, in
# place of the noiseless wake and loop; its page is doc/mismatch_noise.md.
NOISE ?= 0
ifeq ($(NOISE),1)
MBENCH := wakenoise
MDIR := build/mismatch_noise
MTABLE := noisemismatch
MPAGE := doc/mismatch_noise.md
# the windows of good codes that the noisy samples' share is counted in:
# make sweep's (doc/sweep.md) at tt and ss_cold
MWINDOWS ?= tt=10-15,ss_cold=11-15
MWINDOWARG := --window $(MWINDOWS)
else
MBENCH := wake loop
MDIR := build/mismatch
MTABLE := mismatch
MPAGE := doc/mismatch.md
endif
mismatch: rtl layout
	mkdir -p $(MDIR)
	for c in $(MCORNERS); do \
	  signoff sim signoff/stage.toml $(MBENCH) --corner $$c --samples $(SAMPLES) \
	    -j $(MJOBS) --out $(MDIR)/$$c > $(MDIR)/$$c.log 2>&1; \
	done; \
	$(PYTHON) tools/simlog.py $(MTABLE) $(foreach c,$(MCORNERS),$(MDIR)/$(c)) $(MWINDOWARG) \
	  --out $(MPAGE) --run "make mismatch NOISE=$(NOISE) SAMPLES=$(SAMPLES) MCORNERS='$(MCORNERS)', $(RUNID); gs_ota and gs_rztrim extracted, the rest schematic"

# The decision's noise budget (benches/decbudget.py, the decnoise bench) at
# the three corners and the four crossings: its log for doc/decision.md.
decision: rtl layout
	mkdir -p build/decision
	signoff sim signoff/stage.toml decnoise --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
	  --out build/decision/signoff > build/decision/decision.log 2>&1; \
	signoff sim crossings/crossings.toml decnoise --corner $(XCORNERS) --samples 0 -j 2 \
	  --out build/decision/crossings >> build/decision/decision.log 2>&1; \
	rc=$$?; grep '^decnoise ' build/decision/decision.log; exit $$rc

# The sweep bench is named by no row, so `signoff run` leaves it out (its
# note says so); here it runs with the ota bench (phase margin per code) one
# bench at a time (-j 1: the sweep runs 4 ngspice processes itself).
SWEEP_CORNERS := tt,ss_cold,ff_hot
export SWEEP_JOBS ?= 4
SWEEP_SIM := signoff sim signoff/stage.toml sweep ota --corner $(SWEEP_CORNERS) --samples 0
SWEEP_REV = commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells stage benches layout || echo ' with uncommitted changes')
# The same at the four crossings (crossings/crossings.toml): each crossing's
# window of codes, which make crossings and make calstats judge against.
SWEEP_XSIM := signoff sim crossings/crossings.toml sweep ota --corner $(XCORNERS) --samples 0
# The chain sweep (signoff/chain.toml, bench chainsweep: stage 1 at every
# code with stage 2 running) at the same three corners, CHAIN_JOBS ngspice
# processes at once (two whole stages each); its table follows the stage
# alone's in doc/sweep.md, with stage 1's calibrated code in the chained
# wake at each corner, CHAIN_WAKE2 (wake2 in CI's run on a clean clone of
# 355783f), against the chain's window.
CHAIN_JOBS ?= 2
CHAIN_WAKE2 ?= tt=12,ss_cold=13,ff_hot=11
CHAIN_SIM := signoff sim signoff/chain.toml chainsweep --corner $(SWEEP_CORNERS) --samples 0
sweep: rtl layout
# A row that the ota bench misses (signoff sim then exits 1) still leaves its
# figures: the table is written, failures too, and make reports the exit.
# A table that can't be written (a figure missing) fails the target too.
	$(SWEEP_SIM) -j 1 --out build/sweep; \
	rc=$$?; \
	$(SWEEP_XSIM) -j 1 --out build/sweepx; \
	rcx=$$?; \
	SWEEP_JOBS=$(CHAIN_JOBS) $(CHAIN_SIM) -j 1 --out build/sweepchain; \
	rcc=$$?; \
	for b in sweep ota; do for c in $(subst $(comma), ,$(XCORNERS)); do \
	  rm -rf build/sweep/spec/$$b/$$c; cp -r build/sweepx/spec/$$b/$$c build/sweep/spec/$$b/$$c || exit 2; \
	done; done; \
	$(PYTHON) tools/sweep_table.py build/sweep "$(SWEEP_REV), $(SWEEP_SIM); $(SWEEP_XSIM)" \
	  tt ss_cold ff_hot $(subst $(comma), ,$(XCORNERS)) \
	  --chain build/sweepchain "$(SWEEP_REV), SWEEP_JOBS=$(CHAIN_JOBS) $(CHAIN_SIM)" \
	  --wake2 $(CHAIN_WAKE2) > build/sweep/sweep.md || exit 2; \
	cp build/sweep/sweep.md doc/sweep.md; \
	[ $$rc -eq 0 ] && [ $$rcx -eq 0 ] && exit $$rcc; [ $$rc -eq 0 ] && exit $$rcx; exit $$rc

# The datasheet's runs (doc/datasheet.md names them): make sweep (its
# ngspice processes at once: SWEEP_JOBS, default 4), the wake at tt through
# the wakewave bench (benches/datasheet.py: wake.sp with its waveform written
# in build/datasheet/wake), the psrr, noise, slew and steps benches at the
# three corners one at a time (their figures in build/datasheet.benches.log;
# steps runs STEPS_JOBS ngspice processes itself, default 2),
# then tools/plots.py. A bench that fails stops the target, and so does make
# sweep whenever it exits non-zero, for any reason: a row that the ota bench
# missed still leaves its table in doc/sweep.md (make sweep writes it
# first), but no datasheet run goes on from a sweep that did not pass.
DS_RUN = make datasheet, $(SWEEP_REV); gs_ota and gs_rztrim extracted, the rest schematic
datasheet: rtl layout
	$(MAKE) sweep
	mkdir -p build/datasheet
	signoff sim signoff/stage.toml wakewave --corner tt --samples 0 --out build/datasheet/wake \
	  > build/datasheet.wake.log 2>&1 || { tail -20 build/datasheet.wake.log; exit 1; }
	signoff sim signoff/stage.toml psrr noise slew steps --corner $(SWEEP_CORNERS) --samples 0 -j 1 \
	  --out build/datasheet/benches > build/datasheet.benches.log 2>&1 || { tail -20 build/datasheet.benches.log; exit 1; }
	cat build/datasheet.wake.log build/datasheet.benches.log
	$(PYTHON) tools/plots.py --sweep build/sweep --wake build/datasheet/wake --out doc \
	  --run "$(DS_RUN)"

# Calibration statistics (doc/calstats.md, doc/calstats.png): the model
# bench at tt, ss_cold and ff_hot (CAL_JOBS corners at a time, each running
# MODEL_JOBS ngspice processes, default 2), and at the four crossings the
# model runs of make crossings (build/crossings/signoff), which must exist
# and be newer than every source that they simulate (else: run make
# crossings first); then tools/calstats.py: 1000 wakes of each of 30 dies
# per corner from the model's decision with the comparator's offset and the
# noise. A model run that leaves no figures stops it (a row missed at a
# corner still leaves them, and is in its log).
CAL_CORNERS := tt ss_cold ff_hot
CAL_XCORNERS := x_ss_hot x_ff_lowv x_ss_rclo x_ff_rchi
CAL_XDIR := build/crossings/signoff/spec/model
# what the crossings' model runs simulate (tools/calstats.py sets the model
# bench's own 400-wake statistic, not the landings or decision tables read
# here, and calstats.py's dies run at page time with its current sigmas)
CAL_SRC := cells stage benches rtl layout signoff/stage.toml signoff/stage.limits.toml crossings
CAL_RUN = make calstats, commit $(RUNID); gs_ota and gs_rztrim extracted, the rest schematic; the crossings' model runs from make crossings
CAL_JOBS ?= 3
calstats: rtl layout
	for c in $(CAL_XCORNERS); do \
	  f=$(CAL_XDIR)/$$c/model/figures.txt; \
	  test -f $$f || { echo "calstats: no model run at $$c ($$f): run make crossings first"; exit 2; }; \
	  n=$$(find $(CAL_SRC) -type f -newer $$f | head -1); \
	  test -z "$$n" || { echo "calstats: $$n is newer than $$f: run make crossings again"; exit 2; }; \
	done
	mkdir -p build/calstats
	printf '%s\n' $(CAL_CORNERS) | xargs -P $(CAL_JOBS) -I{} sh -c '\
	  c={}; rm -rf build/calstats/$$c; \
	  MODEL_JOBS=$${MODEL_JOBS:-2} signoff sim signoff/stage.toml model --corner $$c --samples 0 \
	    --out build/calstats/$$c > build/calstats/$$c.log 2>&1; \
	  test -f build/calstats/$$c/spec/model/$$c/model/figures.txt || { tail -5 build/calstats/$$c.log; exit 255; }'
	$(PYTHON) tools/calstats.py $(foreach c,$(CAL_CORNERS),build/calstats/$(c)/spec/model/$(c)) \
	  $(foreach c,$(CAL_XCORNERS),$(CAL_XDIR)/$(c)) \
	  --out doc/calstats.md --png doc/calstats.png --run "$(CAL_RUN)"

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

# gs_cal placed and routed (sky130hd, slow and fast corners): the flow bench
# runs the same script in its own folder
flow:
	flow/run.sh build/flow
	mkdir -p build/gds
	cp build/flow/results/sky130hd/gs_cal/base/6_final.gds build/gds/gs_cal.gds

flow-png:
	test -f build/gds/gs_cal.gds || $(MAKE) flow
	klayout -zz -r layout/png.py -rd cells="gs_cal" -rd out=doc

clean:
	rm -rf build
