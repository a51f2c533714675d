CONFIG := signoff/modulator.toml
PYTHON := python3

.PHONY: sim test unit signoff pending

sim:
	signoff sim $(CONFIG) modulator_dc --corner tt

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: pending
	signoff run $(CONFIG)

test: unit signoff
