PYTHON ?= python3
CONFIG = signoff/eskquad.toml

.PHONY: check test signoff lock-typical settle-transistors model-lint clean

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# signoff sim exits 1 when a row misses, so the ten-cycle run still runs after a settling run
# that misses one, and the target fails at the end
lock-typical:
	@failed=""; \
	for bench in loop cycles; do \
	    echo "signoff sim $(CONFIG) $$bench --corner tt"; \
	    signoff sim $(CONFIG) $$bench --corner tt || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "lock-typical: a row missed or a run failed in$$failed"; exit 1; fi

settle-transistors:
	signoff sim $(CONFIG) settle_transistors --corner tt --at ref_duty=0.45 --out build/signoff/settle

# the model is behavioural: blocking assignments, initialised variables, real delays and one
# file holding dtc_model and quadrupler_model are its style, so those rules are waived
model-lint:
	@iverilog -g2012 -o /dev/null model/*.sv
	@verilator --lint-only --timing --top-module pll_model model/*.sv > /dev/null
	@verilator --lint-only --timing -Wall -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET \
	    -Wno-DECLFILENAME -Wno-ZERODLY --top-module pll_model model/*.sv > /dev/null

clean:
	rm -rf build

include tb/logic.mk
include benches/crossings.mk
