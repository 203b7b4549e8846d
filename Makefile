# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the channel-select filter
# ----------------------------------------------------------------------------

PYTHON      ?= python3
LOGIC_BUILD := build/logic
COSIM_BUILD := build/logic/cosim
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG      := signoff/channel_filter.toml

.PHONY: all setup logic cells layout extract rules layout-picture response logic-compare logic-alone taps tones blocks crossings ladder mismatch30 plots test check signoff cost pending logic-bench logic-reset logic-flow clean

all: logic

# ----------------------------------------------------------------------------
# set-up
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet -r python/requirements.txt

# ----------------------------------------------------------------------------
# phase generator logic
# ----------------------------------------------------------------------------

logic: $(LOGIC_BUILD)/phase_gen.spice $(COSIM_BUILD)/phase_gen.vvp $(COSIM_BUILD)/corners.done

# Yosys scripts do not expand variables, so the kit is linked into the build.
$(LOGIC_BUILD)/phase_gen.v: rtl/phase_gen.sv rtl/synth.ys
	mkdir -p $(LOGIC_BUILD)
	ln -sfn $(PDK_ROOT)/ihp-sg13g2 $(LOGIC_BUILD)/pdk
	yosys -q -l $(LOGIC_BUILD)/synth.log -s rtl/synth.ys

$(LOGIC_BUILD)/phase_gen.spice: $(LOGIC_BUILD)/phase_gen.v rtl/netlist_to_spice.py
	$(PYTHON) rtl/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# ----------------------------------------------------------------------------
# phase generator logic for d_cosim
# ----------------------------------------------------------------------------

COSIM_LIBERTY := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
COSIM_MODELS  := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

# Icarus reads escaped instance names in SDF as hierarchy, so they are renamed.
$(COSIM_BUILD)/phase_gen.v: $(LOGIC_BUILD)/phase_gen.v
	mkdir -p $(COSIM_BUILD)
	yosys -q -p "read_verilog $<; rename -unescape; write_verilog -noattr -noexpr $@"

$(COSIM_BUILD)/sta_%.sdf: $(COSIM_BUILD)/phase_gen.v rtl/cosim_sdf.tcl
	SDF_LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_$*.lib SDF_NETLIST=$< SDF_OUT=$@ \
	sta -no_init -no_splash -exit rtl/cosim_sdf.tcl > $(COSIM_BUILD)/sta_$*.log

$(COSIM_BUILD)/corners.done: $(COSIM_LIBERTY:%=$(COSIM_BUILD)/sta_%.sdf) rtl/cosim_sdf.py rtl/cosim_corners.txt
	$(PYTHON) rtl/cosim_sdf.py rtl/cosim_corners.txt $(COSIM_BUILD)
	touch $@

# The kit models hold timing checks that Icarus declines with notes, kept in the log.
$(COSIM_BUILD)/phase_gen.vvp: rtl/phase_gen_cosim.v $(COSIM_BUILD)/phase_gen.v
	iverilog -g2012 -gspecify -o $@ $^ $(COSIM_MODELS) > $(COSIM_BUILD)/iverilog.log 2>&1 \
	|| (cat $(COSIM_BUILD)/iverilog.log; rm -f $@; exit 1)

logic-bench: $(LOGIC_BUILD)/phase_gen.v
	$(PYTHON) tests/logic/run.py bench

logic-reset: $(LOGIC_BUILD)/phase_gen.v
	$(PYTHON) tests/logic/run.py reset

logic-flow: $(LOGIC_BUILD)/phase_gen.v
	flow/run.sh

# ----------------------------------------------------------------------------
# generated cell netlists
# ----------------------------------------------------------------------------

cells:
	PYTHONPATH=python $(PYTHON) -m chfilter.netlist cells

# ----------------------------------------------------------------------------
# drawn denominator cell
# ----------------------------------------------------------------------------

# Always rebuilt, in two seconds, so that a patched script is never skipped.
layout:
	$(PYTHON) layout/den_cell.py

# Magic writes every finger as its own instance. The benches simulate a copy
# of its netlist with the parallel fingers merged into one device each.
extract: layout
	signoff extract -D den_cell_extracted= $(CONFIG) den_cell
	PYTHONPATH=python $(PYTHON) -m chfilter.fingers build/extracted/den_cell.spice build/layout/den_cell_merged.spice

# LU.b and the wide-line spacing rules, measured by the project's own script
rules: layout
	PYTHONPATH=python $(PYTHON) -m chfilter.rules build/layout/den_cell.gds

layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/den_cell.gds doc/den_cell_layout.png

# ----------------------------------------------------------------------------
# main job: the whole filter at typical against the ideal
# ----------------------------------------------------------------------------

response: setup logic extract
	signoff sim $(CONFIG) response --corner typical

# ----------------------------------------------------------------------------
# records kept outside CI
# ----------------------------------------------------------------------------

# Short response record with the logic as transistors at a 0.5 ns step and
# through d_cosim, compared strobe by strobe
logic-compare: logic extract
	signoff sim benches/logic_compare.toml response_short --corner typical --out build/compare/transistors
	signoff sim benches/logic_compare.toml response_short_cosim --corner typical --out build/compare/cosim
	$(PYTHON) benches/compare_held.py build/compare/transistors/spec/response_short/typical/response_short.dat \
	  build/compare/cosim/spec/response_short_cosim/typical/response_short.dat

# Three taps of every FIR cell and the summer at every corner, and the
# whole-filter errors that they predict
TAP_BENCHES := tap_cell1 tap_cell3 tap_cell4 tap_cell2 tap_cell5 tap_summer
CORNERS     := typical slow_hot slow_cold fast_hot

taps: logic extract
	for corner in $(CORNERS); do for bench in $(TAP_BENCHES); do \
	  signoff sim benches/taps.toml $$bench --corner $$corner --out build/taps/$$corner/$$bench || exit 1; done; \
	  PYTHONPATH=python $(PYTHON) -m chfilter.taps $$corner $(TAP_BENCHES:%=build/taps/$$corner/%); done

# Cell 1 alone on the stopband tone at every corner: the third harmonic at
# its sampled charge, first transfer and the charge its next stage takes
tones:
	for corner in $(CORNERS); do \
	  signoff sim benches/tones.toml tone_cell1 --corner $$corner --out build/tones/$$corner/tone_cell1 || exit 1; done

# The block benches at every corner: OTA gain over the swing, common-mode
# reset and release, input noise with its largest devices and power-down
# current; bias references; phase driver timing, start-up and leakage; switches
BLOCK_BENCHES := ota_gain ota_cm ota_noise ota_powerdown bias_refs driver_timing driver_startup \
                 driver_powerdown switch_hv switch_lv_tgate switch_trim_bank

blocks:
	for corner in $(CORNERS); do for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks.toml $$bench --corner $$corner --out build/blocks/$$corner/$$bench || exit 1; \
	done; done

# Each block's shortest bench once at the corner crossings that CI leaves out
CROSSINGS        := fast_cold fast_hot_low fast_wcs slow_bcs
CROSSING_BENCHES := stability $(TAP_BENCHES) ota_gain driver_timing bias_refs switch_hv

crossings: logic extract
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench \
	    > build/crossings/$$corner-$$bench.log 2>&1; head -1 build/crossings/$$corner-$$bench.log; \
	done; done

# Datasheet plots from the records of the last sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/channel_filter/spec

# The logic alone on transistors at a 0.5 ns step and through d_cosim, at
# every corner; cells/phase_gen_cosim.spice takes its edges and currents from
# the first. The drawn wiring in the benches' loads is checked against Magic's
# new extraction first.
logic-alone: logic extract
	PYTHONPATH=python $(PYTHON) -m chfilter.lineloads benches/phase_loads.inc den_cell build/extracted/den_cell.spice
	signoff sim benches/logic_compare.toml line_load --corner typical --out build/logic_alone/typical/line_load
	for corner in $(CORNERS); do for bench in logic_alone logic_cosim; do \
	  signoff sim benches/logic_compare.toml $$bench --corner $$corner --out build/logic_alone/$$corner/$$bench || exit 1; \
	done; done

# The edge bench over 30 fixed-seed mismatch samples at typical, each with
# its own block runs, model trim and whole-filter runs before and after trim.
# It takes about 30 times one edge run, so two samples run at once.
mismatch30: logic extract
	signoff sim $(CONFIG) edge --corner typical --samples 30 -j 2 --out build/mismatch30

# Each whole-filter bench and the model's tap runs over a ladder of
# integration options, one at a time and then together, then stall checks at
# the tightest rung (the edge deck over its first 3 us, the wake-up and
# start-up benches whole) at the other corners; the table goes to
# build/ladder/results.csv
LADDER_ONE  := loose trtol1 step2n5 step1n step0n5 reltol chgtol tight0 tight1 tight2 tight3
LADDER_TONE := loose step1n tight1 tight2
LADDER_BOTH := deck tight1 tight2

ladder: logic extract
	$(PYTHON) benches/ladder.py edge $(LADDER_ONE) -j 4
	$(PYTHON) benches/ladder.py edge $(LADDER_TONE) --corner slow_hot -j 3
	for bench in response stopband; do $(PYTHON) benches/ladder.py $$bench $(LADDER_TONE) -j 3; done
	for bench in wakeup startup; do $(PYTHON) benches/ladder.py $$bench $(LADDER_BOTH) -j 3; done
	$(PYTHON) benches/ladder.py model deck step1n step2n5 reltol -j 4
	$(PYTHON) benches/ladder.py edge tight3 --corner slow_hot,slow_cold,fast_hot --stop 3e-6 -j 3
	for bench in wakeup startup; do \
	  $(PYTHON) benches/ladder.py $$bench tight3 --corner slow_hot,slow_cold,fast_hot -j 3; done

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests/python

# Every configuration in signoff/, the locked limits files being includes
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic extract
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Simulation CPU time of the last sign-off run, by bench and planted fault
cost:
	PYTHONPATH=python $(PYTHON) -m chfilter.cost build/signoff/channel_filter build/signoff/den_cell

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test logic extract rules signoff cost pending

clean:
	rm -rf build
