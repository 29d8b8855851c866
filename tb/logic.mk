LOGIC_PREVIOUS_GOAL := $(.DEFAULT_GOAL)
LOGIC_BUILD := build/logic

# cases that fail and stay in, one line a case with its name and reason; each bench reads the
# lines of its own cases, logic_ for logic_tb, unit_ for logic_unit_tb and the rest for dpa_tb
LOGIC_MISSES := tb/misses
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_MODEL := $(sort $(wildcard model/*.sv))
LOGIC_TOPS := dpa edge_codes dtc_code eskquad_logic sequencer band_search lock_detector watchdog \
    count_sync registers synchroniser reset_sync
# the closed-loop bench runs once a fitted part, in the order of its PART numbers
LOGIC_PARTS := typical slow fast band_miss dtc_short nine_bands
LOGIC_BENCHES := dpa_tb logic_unit_tb $(foreach part,$(LOGIC_PARTS),logic_tb_$(part))

.PHONY: logic-bench logic-lint

# lint output goes to a log, so the bench prints only its figures
logic-lint:
	@mkdir -p $(LOGIC_BUILD)
	@for top in $(LOGIC_TOPS); do \
	    verilator --lint-only -Wall --top-module $$top $(LOGIC_RTL) > $(LOGIC_BUILD)/lint_$$top.log 2>&1 \
	        || { cat $(LOGIC_BUILD)/lint_$$top.log >&2; echo "verilator lint of $$top failed" >&2; exit 1; }; \
	done

# a figure is printed only when every bench ran and printed it exactly once. Failed cases end the
# rule with status 0 once the figures are out, so that the logic rows judge them, because signoff
# reads a non-zero exit as a bench that crashed. A bench that does not build or finish still fails.
logic-bench: logic-lint
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $(foreach bench,$(LOGIC_BENCHES) reset_tb,$(LOGIC_BUILD)/$(bench).log)
	@grep -v -e '^logic_' -e '^unit_' $(LOGIC_MISSES) > $(LOGIC_BUILD)/dpa_tb.misses || true
	@grep -e '^unit_' $(LOGIC_MISSES) > $(LOGIC_BUILD)/logic_unit_tb.misses || true
	@for part in $(LOGIC_PARTS); do \
	    grep -e "^logic_$${part}_" $(LOGIC_MISSES) > $(LOGIC_BUILD)/logic_tb_$$part.misses || true; \
	done
	@if [ "$$(grep -c -e '^logic_' $(LOGIC_MISSES))" != "$$(cat $(foreach part,$(LOGIC_PARTS),$(LOGIC_BUILD)/logic_tb_$(part).misses) | wc -l)" ]; then \
	    echo "a listed logic_ case names no part of logic_tb" >&2; exit 1; \
	fi
	@iverilog -g2012 -o $(LOGIC_BUILD)/dpa_tb.vvp tb/dpa_tb.sv model/period_detector.sv $(LOGIC_RTL) > $(LOGIC_BUILD)/dpa_tb.build.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/dpa_tb.build.log >&2; exit 1; }
	@iverilog -g2012 -I tb -o $(LOGIC_BUILD)/logic_unit_tb.vvp tb/logic_unit_tb.sv $(LOGIC_RTL) \
	    > $(LOGIC_BUILD)/logic_unit_tb.build.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/logic_unit_tb.build.log >&2; exit 1; }
	@number=0; for part in $(LOGIC_PARTS); do \
	    iverilog -g2012 -I tb -s logic_tb -Plogic_tb.PART=$$number -o $(LOGIC_BUILD)/logic_tb_$$part.vvp \
	        tb/logic_tb.sv $(LOGIC_MODEL) $(LOGIC_RTL) > $(LOGIC_BUILD)/logic_tb_$$part.build.log 2>&1 \
	        || { cat $(LOGIC_BUILD)/logic_tb_$$part.build.log >&2; exit 1; }; \
	    number=$$((number + 1)); \
	done
	@iverilog -g2012 -o $(LOGIC_BUILD)/reset_tb.vvp tb/reset_tb.sv $(LOGIC_RTL) > $(LOGIC_BUILD)/reset_tb.build.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/reset_tb.build.log >&2; exit 1; }
# the benches are independent single-threaded runs, so they run side by side and each leaves
# its exit status beside its log
	@for bench in $(LOGIC_BENCHES) reset_tb; do \
	    rm -f $(LOGIC_BUILD)/$$bench.status; \
	    misses=; [ $$bench = reset_tb ] || misses=+misses=$(LOGIC_BUILD)/$$bench.misses; \
	    { vvp -n $(LOGIC_BUILD)/$$bench.vvp $$misses > $(LOGIC_BUILD)/$$bench.log 2>&1; \
	      echo $$? > $(LOGIC_BUILD)/$$bench.status; } & \
	done; \
	wait; \
	for bench in $(LOGIC_BENCHES) reset_tb; do \
	    if [ "$$(cat $(LOGIC_BUILD)/$$bench.status 2>/dev/null)" != 0 ]; then \
	        cat $(LOGIC_BUILD)/$$bench.log >&2; echo "$$bench did not finish" >&2; exit 1; \
	    fi; \
	done
	@failures=0; misses=0; \
	for bench in $(LOGIC_BENCHES); do \
	    log=$(LOGIC_BUILD)/$$bench.log; \
	    if [ "$$(grep -c '^failures = [0-9][0-9]*$$' $$log)" != 1 ] \
	        || [ "$$(grep -c '^listed_misses = [0-9][0-9]*$$' $$log)" != 1 ]; then \
	        echo "a figure of $$bench is missing or repeated" >&2; exit 1; \
	    fi; \
	    failures=$$((failures + $$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log))); \
	    misses=$$((misses + $$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$$/\1/p' $$log))); \
	done; \
	if [ "$$(grep -c '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BUILD)/reset_tb.log)" != 1 ]; then \
	    echo "the figure of reset_tb is missing or repeated" >&2; exit 1; \
	fi; \
	unknown=$$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_BUILD)/reset_tb.log); \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $$unknown"; \
	echo "listed_misses = $$misses"; \
	for bench in $(LOGIC_BENCHES); do \
	    grep -e '^FAIL' -e '^MISS' $(LOGIC_BUILD)/$$bench.log >&2; \
	done; \
	if [ "$$unknown" != 0 ]; then grep 'unknown output bits' $(LOGIC_BUILD)/reset_tb.log >&2; fi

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
