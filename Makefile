# ----------------------------------------------------------------------
#  Makefile        Build, benches and tests of sevnblram
# ----------------------------------------------------------------------
# sevnblram: 16 x 16 6T SRAM macro on IHP SG13G2.
# make flow     the control logic through the ORFS flow by hand, with its slack and area
# make test     builds everything from source, runs the unit tests, runs `signoff run`
#               on each configuration in signoff/ and prints signoff/pending (what CI runs)
# make macro    the whole-macro bench's full march at one corner (CORNER=typ by default)
# make column   the column slice's GDS into build/column/, then its sign-off run
# make mc       read SNM, write margin (with and without assist) and sense margin under mismatch
# make model    the error model's access time and failure probability against supply
# make duty     the CI pattern with the clock high DUTY x the period (DUTY=0.4 by default) at one corner, outside CI
# make energy   energy of a write, a read and an idle cycle by block at typ, outside CI
#               (CHECK=1 also runs the column whole and compares the totals)
# make tables   the sg13_lv gm/ID, current and gate-delay tables the sizing scripts read
# make seq-tb   the sequencer's bench against its reference model, RTL and NETLIST
# make seq-reset  the sequencer's Icarus reset test, RTL and NETLIST (the routed one by default)

PYTHON  ?= python3
CORNER  ?= typ
SAMPLES ?= 50
DUTY    ?= 0.4
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all ctrl flow energy duty ctrl-quick seq-tb seq-reset stim tables sizing macro mc crossings unit test column column-gds column-plot model clean

all: ctrl stim

# ---- control logic: the ORFS flow to routing, then the SPICE the decks include ----
# The routed netlist without fillers, with its clock, hold and port buffers and a
# capacitor a net from the routed layout's extraction.
CTRL_FLOW := flow/config.mk flow/constraint.sdc flow/run.sh $(wildcard flow/*.tcl)
ctrl: build/ctrl/sevnblram_ctrl.sp
build/ctrl/sevnblram_ctrl.sp: rtl/sevnblram_ctrl.sv $(CTRL_FLOW) scripts/routed2spice.py scripts/kit_pins.py
	@test -n "$(PDK_ROOT)" || { echo "make ctrl: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf build/ctrl/flow
	mkdir -p build/ctrl
	sh flow/run.sh build/ctrl/flow > build/ctrl/flow.log 2>&1 || { tail -20 build/ctrl/flow.log >&2; exit 1; }
	$(PYTHON) scripts/routed2spice.py build/ctrl/flow/routed.v build/ctrl/flow/routed.spef \
	    -o $@ --verilog build/ctrl/sevnblram_ctrl.v

# the flow by hand, into build/flow, and its figures
flow:
	rm -rf build/flow
	mkdir -p build
	sh flow/run.sh build/flow > build/flow.log 2>&1 || { tail -20 build/flow.log >&2; exit 1; }
	$(PYTHON) scripts/flow_figures.py build/flow

ctrl-quick: ctrl
	sh tests/rtl/run_quick.sh

# ---- sequencer: self-checking bench and reset test (work in build/seq) ----
NETLIST ?= build/ctrl/sevnblram_ctrl.v

seq-tb: ctrl
	$(PYTHON) benches/seq/seq_run.py tb --netlist $(NETLIST)

seq-reset: ctrl
	$(PYTHON) benches/seq/seq_run.py reset --netlist $(NETLIST)

# ---- the macro bench's generated includes (committed; rebuilt and compared in the tests) ----
stim: benches/macro_stim.inc benches/macro_cycles.inc
benches/macro_stim.inc benches/macro_cycles.inc: benches/macro_pattern.py
	$(PYTHON) benches/macro_pattern.py

# ---- sizing ----
tables:
	$(PYTHON) sizing/tables.py

sizing:
	@fail=0; for s in sizing/size_*.py; do echo "== $$s"; $(PYTHON) $$s || fail=1; done; exit $$fail

# ---- benches through the sign-off tool, one bench at one corner ----
# the full march (checkerboard and inverse written to and read from every word), outside CI;
# its deck, includes and configuration are written into build/march
macro: ctrl stim
	$(PYTHON) benches/macro_pattern.py --march build/march
	signoff sim build/march/march.toml macro_march --corner $(CORNER) --out build/signoff/macro_march

mc:
	signoff sim signoff/sevnblram.toml snm --corner fast,fs --samples $(SAMPLES) -j 2 --out build/mc/snm
	signoff sim signoff/sevnblram.toml write_margin --corner slow,sf --samples $(SAMPLES) -j 2 --out build/mc/write_margin
	signoff sim signoff/sevnblram.toml sense_margin --corner slow,sf --samples $(SAMPLES) -j 2 --out build/mc/sense_margin
	$(PYTHON) scripts/mc_stats.py build/mc/snm/spec/snm read_snm_mv hold_snm_mv
	$(PYTHON) scripts/mc_stats.py build/mc/write_margin/spec/write_margin wtp_mv margin_mv
	$(PYTHON) scripts/mc_stats.py build/mc/sense_margin/spec/sense_margin split_mv offset_mv margin_mv
	@echo "write margin without assist = wtp_mv, with assist = margin_mv"

# the short benches once at each crossing corner of benches/crossings.toml
CROSSINGS := slow_cold,slow_hot,fast_hot_low,fast_cold_high,pass_wcs_fast,pass_bcs_slow
crossings: ctrl column-gds
	@set -e; for b in snm write_margin sense_margin reset_access; do \
	  signoff sim benches/crossings.toml $$b --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/$$b; done
	signoff sim benches/crossings_column.toml column_rw --corner $(CROSSINGS) -j 2 --out build/crossings/column_rw

# ---- column slice: layout, then DRC, LVS, extraction and its bench ----
column-gds:
	@test -n "$(PDK_ROOT)" || { echo "make $@: PDK_ROOT is not set (the kit's cells and PCells come from it)" >&2; exit 1; }
	$(PYTHON) layout/column.py
	$(PYTHON) layout/rules.py build/column/column.gds --cell column

column: column-gds
	signoff run signoff/column.toml

column-plot: column-gds
	$(PYTHON) layout/plot_column.py

# ---- error model: access time and failure against supply, outside CI ----
VDD     ?= 1.08
TEMP    ?= -40
PROCESS ?= tt
model: ctrl column-gds
	$(PYTHON) -m model.sweep --vdd $(VDD) --temp $(TEMP) --process $(PROCESS) --out build/model

# the CI pattern at another clock duty, outside CI; inputs keep their set-up and hold
# to the rising edge; deck, includes and configuration are written into build/duty_$(DUTY)
duty: ctrl stim
	$(PYTHON) benches/macro_pattern.py --duty $(DUTY) build/duty_$(DUTY)
	signoff sim build/duty_$(DUTY)/duty.toml macro_duty --corner $(CORNER) --out build/signoff/macro_duty_$(DUTY)_$(CORNER)

# ---- energy by block at typ, outside CI (run folder build/energy) ----
energy: ctrl column-gds
	signoff extract signoff/sevnblram.toml column -j 1 --out build/energy/extract --to build/energy/extracted
	$(PYTHON) benches/energy.py --extracted build/energy/extracted/column.spice --out build/energy $(if $(CHECK),--check)

# ---- tests ----
unit: ctrl stim
	$(PYTHON) -m pytest -q tests
	sh tests/rtl/run_quick.sh

test: unit column-gds
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
