PYTHON ?= python3
XSCHEM ?= xschem
MULT ?= 18
SIGNOFF_JOBS ?= 5
BLOCKS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

.PHONY: all netlist loop slice unit select behavioural signoff test plots

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p build/netlist
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

loop: netlist
	$(PYTHON) benches/loop.py --corner tt --mult $(MULT)

slice: netlist
	$(PYTHON) benches/loop.py --corner ss --mult 18 --slice

unit:
	$(PYTHON) -m pytest -q tests

select: netlist
	$(PYTHON) benches/select_window.py

behavioural:
	$(PYTHON) benches/behavioural_check.py

signoff: netlist
	signoff run signoff/mdll.toml -j $(SIGNOFF_JOBS)

test: netlist unit behavioural select signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

plots: netlist
	$(PYTHON) doc/plots.py
