PYTHON ?= python3
CONFIG = signoff/eskquad.toml

.PHONY: check test signoff lock-typical settle-transistors clean

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock-typical:
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) cycles --corner tt

settle-transistors:
	signoff sim $(CONFIG) settle_transistors --corner tt --at ref_duty=0.45 --out build/signoff/settle

clean:
	rm -rf build

include tb/logic.mk
