PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BENCHES := cuatrack:spread cuatrack:tia_ac cuatrack:tia_loop cuatrack:buf_loop cuatrack:startup \
    cuatrack:bias_start cuatrack:idd cuatrack:function cuatrack:range_switch cuatrack:range_float \
    cuatrack:supply_order cuatrack:pgood cuatrack:chatter \
    channel:channel_ac

.PHONY: setup areas nodesets layout main times mismatch crossings plots tables test signoff check

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# AREA COMPENSATION
areas:
	$(PYTHON) photodiodes/areas.py photodiodes/geometry.toml

# NEWTON'S START FOR THE POWERED TOP
# The powered benches start from the operating point with benches/lib/nodesets.sp as hints.
# Run again after the channel or a shared block changes its labelled nodes.
nodesets:
	signoff sim signoff/cuatrack.toml start_state --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	    --at fast=0,1 -j 8 --out build/nodesets
	$(PYTHON) benches/nodesets.py build/nodesets/spec/start_state > benches/lib/nodesets.sp.new
	mv benches/lib/nodesets.sp.new benches/lib/nodesets.sp

# CHANNEL LAYOUT
# Magic reopens a saved cell instead of drawing it again, so the old views go first.
# Magic's GDS lacks the resistor blocking layer, which extblock.py adds for LVS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/channel_magic.gds build/layout/channel.gds
	$(PYTHON_EXE) layout/rules.py build/layout/channel.gds --cell channel
	$(PYTHON_EXE) layout/picture.py build/layout/channel.gds doc/channel_layout.png

# WHOLE CIRCUIT AT THE TYPICAL CORNER
main:
	signoff sim signoff/cuatrack.toml spread function --corner tt --samples 0
	cat "build/signoff/cuatrack.sim.spread+function/spec/table.md"

# CPU TIME OF EACH BENCH AT THE TYPICAL CORNER
# Every run of a bench at tt, one after another, so the times are not shared with others.
times:
	@mkdir -p build
	@for item in $(BENCHES); do \
	    config=$${item%%:*}; bench=$${item#*:}; \
	    /usr/bin/time -f "$$bench %U s user, %e s wall, all runs at tt" \
	        signoff sim signoff/$$config.toml $$bench --corner tt --samples 0 -j 1 \
	        --out build/times/$$bench > build/times.$$bench.log 2>&1; \
	    tail -n 1 build/times.$$bench.log; \
	done

# MISMATCH BEYOND CI
# 100 fixed-seed samples of the spread bench on the extracted channel, at the light and
# range where the 20-sample row of the sign-off came out worst.
MISMATCH_LIGHT ?= 0.8
MISMATCH_FAST ?= 1

mismatch:
	signoff sim signoff/cuatrack.toml spread --corner tt --samples 100 \
	    --at light=$(MISMATCH_LIGHT) --at fast=$(MISMATCH_FAST) --out build/mismatch
	$(PYTHON) benches/mismatch.py build/mismatch/spec/values.csv

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: layout test signoff

# CROSSINGS OUTSIDE CI
# Fixed seeds, five cores. Function runs at the crossing that came out worst.
# The top benches simulate the extracted channel, so its GDS must exist.
CROSSINGS_WORST ?= ss_bcs_2v7_hot

crossings:
	test -f build/layout/channel.gds || { echo "crossings: make layout first"; exit 1; }
	status=0; \
	signoff sim benches/crossings.toml tia_ac tia_loop buf_loop bias_start spread \
	    --samples 0 -j 5 --out build/crossings/benches || status=1; \
	signoff sim benches/crossings.toml function --corner $(CROSSINGS_WORST) \
	    --samples 0 -j 2 --out build/crossings/function || status=1; \
	$(PYTHON) doc/scripts/tables.py crossings --out doc/generated/crossings.rst || status=1; \
	exit $$status

# DATASHEET PLOTS AND TABLES
# From the last whole sign-off run. The noise and blocks benches name no row, so they
# run here, into folders of their own.
plots:
	$(PYTHON) doc/scripts/plots.py ac --out doc/tia_ac.png
	$(PYTHON) doc/scripts/plots.py duty --out doc/duty_light.png
	$(PYTHON) doc/scripts/plots.py transient --out doc/function_tt.png

tables:
	signoff sim signoff/cuatrack.toml noise --samples 0 -j 2 --out build/signoff/cuatrack.sim.noise
	signoff sim signoff/cuatrack.toml blocks --corner tt --samples 0 --out build/signoff/cuatrack.sim.blocks
	$(PYTHON) doc/scripts/tables.py areas --out doc/generated/areas.rst
	$(PYTHON) doc/scripts/tables.py spec --out doc/generated/spec.rst
	$(PYTHON) doc/scripts/tables.py model --out doc/generated/model.rst
	$(PYTHON) doc/scripts/tables.py noise --noise build/signoff/cuatrack.sim.noise/spec/noise --out doc/generated/noise.rst
	$(PYTHON) doc/scripts/tables.py blocks --blocks build/signoff/cuatrack.sim.blocks/spec/blocks/tt --out doc/generated/blocks.rst
