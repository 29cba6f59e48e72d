# gemboost: build, the main job and the tests.
#   make main   the whole circuit on transistors at typical with 100 nA, printing its figures
#   make test   the project's own tests, then `signoff run` on each configuration in signoff/,
#               then the pending list (what .ci/run calls)
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
HD          := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON      ?= python3
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all logic check-logic layout layout-png main test unit signoff startup clean

all: logic layout

# ---- logic: gb_ctrl synthesised to kit cells, written out as the SPICE cell gb_logic ------------
build/logic/gb_ctrl.v: rtl/gb_ctrl.sv scripts/synth.ys
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log scripts/synth.ys

build/logic/gb_logic.spice: build/logic/gb_ctrl.v scripts/v2spice.py
	$(PYTHON) scripts/v2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# the committed cells/gb_logic.spice must be the one just built
logic: build/logic/gb_logic.spice
	@cmp -s $< cells/gb_logic.spice || { cp $< cells/gb_logic.spice; echo "cells/gb_logic.spice rewritten from rtl/gb_ctrl.sv: commit it"; }
	@echo "gb_logic: $$(grep -c '^X' cells/gb_logic.spice) cells"

check-logic: build/logic/gb_logic.spice
	@cmp $< cells/gb_logic.spice && echo "cells/gb_logic.spice is the synthesised gb_ctrl"
	@n=$$(grep -c '^X' $<); test $$n -le 60 || { echo "gb_logic has $$n cells, over the budget of 60"; exit 1; }

# ---- layout: gb_comp drawn by a Magic script (GDS and .mag under build/layout) ------------------
MAGIC       := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/gb_comp.gds: layout/gb_comp.tcl cells/gb_comp.spice
	mkdir -p build/layout
	$(MAGIC) layout/gb_comp.tcl </dev/null > build/layout/gb_comp.log 2>&1 || { tail -20 build/layout/gb_comp.log; exit 1; }
	@grep '^gb_comp:' build/layout/gb_comp.log
	@test -s $@

layout: build/layout/gb_comp.gds

# the picture in doc/ (committed)
doc/gb_comp_layout.png: build/layout/gb_comp.gds layout/png.py
	$${PYTHON_EXE:-python3} layout/png.py $< $@

layout-png: doc/gb_comp_layout.png

# ---- the main job -------------------------------------------------------------------------------
main: logic layout
	signoff sim signoff/gemboost.toml top --corner typical --at iload=1e-7

# recorded start-up from an empty rail (DR-5), outside CI: 0 and 100 nA, two runs at once
STARTUP_CORNERS ?= typical
startup: logic layout
	mkdir -p runs/startup
	for c in $(STARTUP_CORNERS); do \
	  signoff sim -j 2 benches/recorded.toml startup --corner $$c --out build/startup-$$c 2>&1 | tee runs/startup/$$c.txt; \
	done

# ---- tests --------------------------------------------------------------------------------------
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	$(PYTHON) benches/test_offset.py

signoff: check-logic layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

test: unit signoff

clean:
	rm -rf build
