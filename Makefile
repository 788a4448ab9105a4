PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BENCHES := spread tia_ac tia_loop buf_loop startup bias_start idd function range_switch

.PHONY: setup areas main times test signoff check

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# AREA COMPENSATION
areas:
	$(PYTHON) photodiodes/areas.py photodiodes/geometry.toml

# WHOLE CIRCUIT AT THE TYPICAL CORNER
main:
	signoff sim signoff/cuatrack.toml spread function --corner tt --samples 0
	cat "build/signoff/cuatrack.sim.spread+function/spec/table.md"

# CPU TIME OF EACH BENCH AT THE TYPICAL CORNER
# Every run of a bench at tt, one after another, so the times are not shared with others.
times:
	@for bench in $(BENCHES); do \
	    /usr/bin/time -f "$$bench %U s user, %e s wall, all runs at tt" \
	        signoff sim signoff/cuatrack.toml $$bench --corner tt --samples 0 > build/times.$$bench.log 2>&1; \
	    tail -n 1 build/times.$$bench.log; \
	done

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff
