# hopnap build

BUILD := build

IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := spice/hopnap.spice spice/ref_power.spice spice/ref_current.spice \
            spice/ref_startup.spice spice/ref_output.spice

.PHONY: all rtl wake rules test signoff synth clean

# default: the timer, then one wake run at typical
all: wake

# ready timer for ngspice d_cosim (simulation="ivlng")
rtl: $(BUILD)/ready_timer.vvp

$(BUILD)/ready_timer.vvp: rtl/ready_timer.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ready_timer -o $@ $<

wake: rtl
	$(SIGNOFF) sim signoff/hopnap.toml wake --corner typical

rules:
	$(PYTHON) tools/netlist_rules.py $(NETLISTS)

# project tests, then the whole sign-off of every configuration
test: rtl rules
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

synth: rtl/ready_timer.sv
	$(YOSYS) -q -p "read_slang $<; synth -top ready_timer; tee -o /dev/stdout stat"

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
