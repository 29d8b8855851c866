LOGIC_PREVIOUS_GOAL := $(.DEFAULT_GOAL)
LOGIC_BUILD := build/logic

# cases of dpa_tb that fail and stay in, one line a case with its name and reason
LOGIC_MISSES := tb/misses
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_TOPS := dpa edge_codes dtc_code

.PHONY: logic-bench logic-lint

# lint output goes to a log, so the bench prints only its figures
logic-lint:
	@mkdir -p $(LOGIC_BUILD)
	@for top in $(LOGIC_TOPS); do \
	    verilator --lint-only -Wall --top-module $$top $(LOGIC_RTL) > $(LOGIC_BUILD)/lint_$$top.log 2>&1 \
	        || { cat $(LOGIC_BUILD)/lint_$$top.log >&2; echo "verilator lint of $$top failed" >&2; exit 1; }; \
	done

# a figure is printed only when its bench ran and printed it exactly once
logic-bench: logic-lint
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $(LOGIC_BUILD)/dpa_tb.log $(LOGIC_BUILD)/reset_tb.log
	@iverilog -g2012 -o $(LOGIC_BUILD)/dpa_tb.vvp tb/dpa_tb.sv model/period_detector.sv $(LOGIC_RTL) > $(LOGIC_BUILD)/dpa_tb.build.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/dpa_tb.build.log >&2; exit 1; }
	@iverilog -g2012 -o $(LOGIC_BUILD)/reset_tb.vvp tb/reset_tb.sv $(LOGIC_RTL) > $(LOGIC_BUILD)/reset_tb.build.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/reset_tb.build.log >&2; exit 1; }
	@vvp -n $(LOGIC_BUILD)/dpa_tb.vvp +misses=$(LOGIC_MISSES) > $(LOGIC_BUILD)/dpa_tb.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/dpa_tb.log >&2; echo "dpa_tb did not finish" >&2; exit 1; }
	@vvp -n $(LOGIC_BUILD)/reset_tb.vvp > $(LOGIC_BUILD)/reset_tb.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/reset_tb.log >&2; echo "reset_tb did not finish" >&2; exit 1; }
	@failures=$$(grep -c '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/dpa_tb.log); \
	misses=$$(grep -c '^listed_misses = [0-9][0-9]*$$' $(LOGIC_BUILD)/dpa_tb.log); \
	unknown=$$(grep -c '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BUILD)/reset_tb.log); \
	if [ "$$failures" != 1 ] || [ "$$misses" != 1 ] || [ "$$unknown" != 1 ]; then \
	    echo "a bench figure is missing or repeated" >&2; exit 1; \
	fi; \
	failures=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_BUILD)/dpa_tb.log); \
	misses=$$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_BUILD)/dpa_tb.log); \
	unknown=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_BUILD)/reset_tb.log); \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $$unknown"; \
	echo "listed_misses = $$misses"; \
	if [ "$$failures" != 0 ]; then grep '^FAIL' $(LOGIC_BUILD)/dpa_tb.log >&2; fi; \
	if [ "$$misses" != 0 ]; then grep '^MISS' $(LOGIC_BUILD)/dpa_tb.log >&2; fi; \
	if [ "$$unknown" != 0 ]; then grep 'unknown output bits' $(LOGIC_BUILD)/reset_tb.log >&2; fi; \
	[ "$$failures" = 0 ] && [ "$$unknown" = 0 ]

DPA_COSIM_SOURCES := tb/cosim/dpa_cosim.sv rtl/dpa.sv rtl/edge_codes.sv rtl/dtc_code.sv

.PHONY: dpa-cosim-example

# the example deck names its .vvp relative to the project root
dpa-cosim-example:
	@mkdir -p build/cosim
	@iverilog -g2012 -o build/cosim/dpa_cosim_example.vvp -Pdpa_cosim.PRESET_TRACKING=1 $(DPA_COSIM_SOURCES)
	@ngspice -b tb/cosim/example.sp > build/cosim/example.log 2>&1 \
	    || { cat build/cosim/example.log >&2; exit 1; }
	@if grep -q -e 'Unable to open input file' -e 'Icarus shim failed' -e 'failed!' build/cosim/example.log; then \
	    grep -e 'Unable to open input file' -e 'Icarus shim failed' -e 'failed!' build/cosim/example.log >&2; exit 1; \
	fi
	@grep -E '^(select|converged|a_rise|b_fall|detector)_[a-z]+ += ' build/cosim/example.log

# included files do not take the default goal
.DEFAULT_GOAL := $(LOGIC_PREVIOUS_GOAL)
