# Geosyn build

COSIM_DIR := build/cosim
COSIM_RTL := rtl/cal_logic.sv rtl/geosyn_cal.sv

# Keep the build independent of the caller's compiler settings and cache
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS OBJCACHE

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/geosyn.sim.loop/spec/loop/tt

.PHONY: all cosim cal-bench cal-reset flow test loop curves layout layout-picture clean

all: cosim layout

# Run the tests and every sign-off configuration
# The configurations run side by side, so that the short one fills the cores
# that the long one leaves idle near its end. Each writes its own log, which
# is printed once both are done.
test: cosim layout
	@start=$$(date +%s); \
	python3 -m pytest -q tests || exit 1; \
	mkdir -p build/signoff; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  echo "signoff run $$config, log in $$log"; \
	  signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	python3 -m geosyn.bench_times doc/bench_times.md $$(( $$(date +%s) - start )) \
	  $(foreach config,$(CONFIGS),$(basename $(notdir $(config)))=build/signoff/$(basename $(notdir $(config)))/spec) || status=1; \
	python3 -m geosyn.handover geosyn=build/signoff/geosyn/spec crossings=build/signoff/crossings/spec \
	  > build/signoff/handover.md || status=1; \
	cat build/signoff/handover.md; \
	exit $$status

# Run the whole loop at typical and plot its lock transient
loop: cosim layout
	signoff sim signoff/geosyn.toml loop --corner tt --samples 0
	python3 -m geosyn.plot $(LOOP_RUN)/loop.txt 1.8 doc/lock_tt.png "Geosyn lock at tt, 1.8 V, 27 C (extracted VCO core)"

# Plot the datasheet's curves: tuning at three corners, loop gain and phase noise at tt
CURVE_CORNERS := tt ss_cold ff_hot
curves: cosim layout
	mkdir -p build/curves
	@for corner in $(CURVE_CORNERS); do \
	  echo "signoff sim benches/curves.toml tuning --corner $$corner --samples 0"; \
	  ( signoff sim benches/curves.toml tuning --corner $$corner --samples 0 --out build/curves/$$corner \
	      > build/curves/tuning.$$corner.log 2>&1 || echo "tuning at $$corner failed" ) & \
	done; \
	echo "signoff sim signoff/geosyn.toml model --corner tt --samples 0"; \
	signoff sim signoff/geosyn.toml model --corner tt --samples 0 --out build/curves/model > build/curves/model.log 2>&1 \
	  || { cat build/curves/model.log; exit 1; }; \
	wait
	python3 -m geosyn.curves tuning doc/tuning.png $(foreach corner,$(CURVE_CORNERS),$(corner)=build/curves/$(corner))
	python3 -m geosyn.curves gain doc/loop_gain.png build/curves/model/spec/model/tt/model.json
	python3 -m geosyn.curves noise doc/phase_noise.png build/curves/model/spec/model/tt/model.json

cosim: $(COSIM_DIR)/cal_logic.so

# Place and route the calibration logic, then time it at both corners
flow:
	flow/run.sh

# Check the calibration logic against its model in Verilator
CAL_BENCH_DIR := build/cal_bench
CAL_BENCH_SOURCES := rtl/geosyn_cal.sv benches/cal_bench/cal_bench.cpp

cal-bench: $(CAL_BENCH_DIR)/cal_bench
	$(CAL_BENCH_DIR)/cal_bench

# Build from an empty folder and keep the compiler's output in a log, so that
# only the bench's own lines reach the sign-off figures.
$(CAL_BENCH_DIR)/cal_bench: $(CAL_BENCH_SOURCES) Makefile
	@echo "Verilating geosyn_cal into $(CAL_BENCH_DIR)"
	@rm -rf $(CAL_BENCH_DIR)
	@mkdir -p $(CAL_BENCH_DIR)
	@verilator --cc --exe --build -j 2 -Wall --x-initial-edge --top-module geosyn_cal --Mdir $(CAL_BENCH_DIR) -o cal_bench $(CAL_BENCH_SOURCES) > $(CAL_BENCH_DIR)/build.log 2>&1 || { cat $(CAL_BENCH_DIR)/build.log >&2; echo "cal_bench did not build" >&2; exit 1; }
	@test -x $@ || { echo "verilator made no cal_bench" >&2; exit 1; }

# Check the outputs through reset in Icarus, with every flop unknown at start.
# The test comes first so that its timescale applies to the RTL, which has none.
CAL_RESET_DIR := build/cal_reset
CAL_RESET_SOURCES := benches/cal_reset/cal_reset.sv rtl/geosyn_cal.sv

cal-reset: $(CAL_RESET_DIR)/cal_reset.vvp
	vvp -n $(CAL_RESET_DIR)/cal_reset.vvp

$(CAL_RESET_DIR)/cal_reset.vvp: $(CAL_RESET_SOURCES) Makefile
	@echo "Compiling the reset test into $(CAL_RESET_DIR)"
	@mkdir -p $(CAL_RESET_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $@ -s cal_reset $(CAL_RESET_SOURCES) > $(CAL_RESET_DIR)/build.log 2>&1 || { cat $(CAL_RESET_DIR)/build.log >&2; rm -f $@; echo "cal_reset did not compile" >&2; exit 1; }

# Draw the VCO core from the kit's device generators
LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_DIR)/vco.gds

$(LAYOUT_DIR)/vco.gds: layout/vco.tcl
	@echo "Drawing the VCO core into $(LAYOUT_DIR)"
	@mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(LAYOUT_DIR)/vco.log 2>&1 </dev/null || { cat $(LAYOUT_DIR)/vco.log; exit 1; }
	@test -f $@ || { cat $(LAYOUT_DIR)/vco.log; echo "magic wrote no layout"; exit 1; }
	@grep "^vco:" $(LAYOUT_DIR)/vco.log

# Picture of the drawn core for the documents, with KLayout's Python module
PYTHON_EXE ?= python3

layout-picture: doc/vco_layout.png

doc/vco_layout.png: $(LAYOUT_DIR)/vco.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 800

# Build the library from a fresh folder with relative source paths, so that
# it comes out byte for byte the same wherever the project is checked out.
# vlnggen names its output after a .v source and writes .so for .sv files,
# so the file is renamed. Verilator gives a reset that is low from time zero
# no edge, so --x-initial-edge applies the asynchronous reset at the start.
$(COSIM_DIR)/cal_logic.so: $(COSIM_RTL) Makefile
	@echo "Verilating cal_logic into $(COSIM_DIR)"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -n vlnggen -- -Wall --x-initial-edge --top-module cal_logic $(addprefix ../../,$(COSIM_RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "Built $@"

clean:
	rm -rf $(COSIM_DIR) $(CAL_BENCH_DIR) $(CAL_RESET_DIR)
