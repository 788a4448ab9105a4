PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup areas main test signoff check

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# AREA COMPENSATION
areas:
	$(PYTHON) photodiodes/areas.py photodiodes/geometry.toml

# WHOLE CIRCUIT AT THE TYPICAL CORNER
main:
	signoff sim signoff/cuatrack.toml spread function --corner tt
	cat build/signoff/cuatrack.sim.spread/spec/table.md

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff
