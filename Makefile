# hopnap build

BUILD := build

IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff
PYTHON_EXE ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := spice/hopnap.spice spice/ref_power.spice spice/ref_current.spice spice/ref_trim.spice \
            spice/ref_startup.spice spice/ref_output.spice

.PHONY: all rtl wake rules layout crossings mismatch200 test signoff synth flow clean

# default: the timer, then one wake run at typical
all: wake

# ready timer for ngspice d_cosim (simulation="ivlng")
rtl: $(BUILD)/ready_timer.vvp

$(BUILD)/ready_timer.vvp: rtl/ready_timer.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ready_timer -o $@ $<

wake: rtl layout
	$(SIGNOFF) sim signoff/hopnap.toml wake --corner typical

rules:
	$(PYTHON) tools/netlist_rules.py --drawn ref_current,ref_output $(NETLISTS)

# ref_current and ref_output GDS, drawn with the klayout module
# The trim banks of the schematic and of the layout come from one description.
layout:
	$(PYTHON) tools/trim_banks.py
	$(PYTHON_EXE) layout/hopnap_core.py $(BUILD)/gds

# short benches at the crossings of supply, temperature and process, outside CI
crossings: rtl layout
	$(PYTHON) tools/crossings.py

# 200 fixed-seed mismatch samples at one corner, with the model's prediction, outside CI
MISMATCH_CORNER ?= typical
mismatch200: layout
	$(PYTHON) tools/mismatch_band.py --corner $(MISMATCH_CORNER) --samples 200 -j 2

# project tests, then the whole sign-off of every configuration
test: rtl rules
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

synth: rtl/ready_timer.sv
	$(YOSYS) -q -p "read_slang $<; synth -top ready_timer; tee -o /dev/stdout stat"

# ready timer through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
