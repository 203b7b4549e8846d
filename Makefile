# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the channel-select filter
# ----------------------------------------------------------------------------

PYTHON      ?= python3
LOGIC_BUILD := build/logic
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG      := signoff/channel_filter.toml

.PHONY: all setup logic cells response test check signoff pending logic-bench logic-reset logic-flow clean

all: logic

# ----------------------------------------------------------------------------
# set-up
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet -r python/requirements.txt

# ----------------------------------------------------------------------------
# phase generator logic
# ----------------------------------------------------------------------------

logic: $(LOGIC_BUILD)/phase_gen.spice

# Yosys scripts do not expand variables, so the kit is linked into the build.
$(LOGIC_BUILD)/phase_gen.v: rtl/phase_gen.sv rtl/synth.ys
	mkdir -p $(LOGIC_BUILD)
	ln -sfn $(PDK_ROOT)/ihp-sg13g2 $(LOGIC_BUILD)/pdk
	yosys -q -l $(LOGIC_BUILD)/synth.log -s rtl/synth.ys

$(LOGIC_BUILD)/phase_gen.spice: $(LOGIC_BUILD)/phase_gen.v rtl/netlist_to_spice.py
	$(PYTHON) rtl/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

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
# main job: the whole filter at typical against the ideal
# ----------------------------------------------------------------------------

response: setup logic
	signoff sim $(CONFIG) response --corner typical

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests/python

signoff: logic
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test logic signoff pending

clean:
	rm -rf build
