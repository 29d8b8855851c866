PYTHON ?= python3
CONFIG = signoff/eskquad.toml

.PHONY: check test signoff lock-typical clean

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

clean:
	rm -rf build

include tb/logic.mk
