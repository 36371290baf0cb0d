PYTHON ?= python3
XSCHEM ?= xschem
MULT ?= 18
SIGNOFF_JOBS ?= 5
BLOCKS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

.PHONY: all netlist loop unit pump-gain pump-pulsed feedthrough offset offset-shares duty bias-mismatch trim line-step crossings select behavioural logic flow model plant-case plant-hot signoff release wire2 pending test plots datasheet

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p build/netlist
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

loop: netlist
	$(PYTHON) benches/loop.py --corner tt --mult $(MULT)

unit:
	$(PYTHON) -m pytest -q tests

# the pump's charge per picosecond of PFD pulse against its DC current; outside CI for its time
pump-pulsed: netlist
	for point in "tt -40" "tt 125" "ss -40" "ss 125" "ff -40" "ff 125"; do set -- $$point; \
	    $(PYTHON) benches/pump.py --pulsed --corner $$1 --temp $$2 --codes 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 || exit 1; done

# reference steps of +10 and -10 ps with the pump idle at each corner's code (review R40); outside CI for its time
feedthrough: netlist
	for point in "tt 1" "ss 10" "ff 0"; do set -- $$point; \
	    $(PYTHON) benches/loop.py --corner $$1 --trim $$2 --feedthrough --folder /tmp/runs/feedthrough/$$1 || exit 1; done

# the pump's gain from its bias input at tt, which the pump fault must break
pump-gain: netlist
	$(PYTHON) benches/pump_gain.py

# the select-window test at tt; outside CI for its time, its cases being listed misses
select: netlist
	$(PYTHON) benches/select_window.py

behavioural:
	$(PYTHON) benches/behavioural_check.py

logic:
	$(PYTHON) benches/logic.py

# the logic through the stock OpenROAD flow, timed at the slow and fast library corners
flow:
	$(PYTHON) benches/flow.py

model: netlist
	$(PYTHON) benches/model.py --corner tt

# the logic bench's plant at tt, measured on the blocks
plant-case: netlist
	for corner in tt ss ff; do $(PYTHON) benches/model.py --corner $$corner --parameters tests/cases/plant_$$corner.json || exit 1; done

PLANT_DIR ?= /tmp/runs/plant-hot

# the logic bench's plants at 125 C and both supply ends of every process, measured on the blocks
plant-hot: netlist
	@mkdir -p $(PLANT_DIR); rm -f $(PLANT_DIR)/failed; \
	for point in "tt 0.665" "tt 0.735" "ss 0.665" "ss 0.735" "ff 0.665" "ff 0.735"; do \
		set -- $$point; name=$$1_$$(echo $$2 | tr . v); \
		( $(PYTHON) benches/model.py --corner $$1 --temp 125 --vdd $$2 --parameters tests/cases/plant_hot_$$name.json \
			--folder $(PLANT_DIR)/$$name > $(PLANT_DIR)/$$name.log 2>&1 || echo $$name >> $(PLANT_DIR)/failed ) & \
	done; wait; if [ -s $(PLANT_DIR)/failed ]; then echo "no plant at: $$(cat $(PLANT_DIR)/failed)"; exit 1; fi

signoff: netlist
	signoff run signoff/mdll.toml -j $(SIGNOFF_JOBS)

# the release bars: nothing may stay open but rows that the locked limits hold out of reach
release: netlist
	@status=0; signoff run signoff/mdll.toml --release -j $(SIGNOFF_JOBS) || status=$$?; \
	echo "still standing (signoff/pending):"; cat signoff/pending; exit $$status

# static error over mismatch seeds at tt, 125 C
offset: netlist
	$(PYTHON) benches/offset.py --corner tt --temp 125

OFFSET_DIR ?= /tmp/runs/offset-shares

# each block's share of the static error, mismatched alone over the same seeds; outside CI for its time
offset-shares: netlist
	@mkdir -p $(OFFSET_DIR); status=0; for point in "tt 125" "ff -40"; do set -- $$point; \
	for part in all opamp cp-sources cp-switches pfd injmux refin fbgate; do \
		only=$$([ $$part = all ] || echo "--only $$part"); log=$(OFFSET_DIR)/$$1$$2-$$part.log; echo "== $$1 $$2 C, $$part"; \
		$(PYTHON) benches/offset.py --corner $$1 --temp $$2 $$only --folder $(OFFSET_DIR)/$$1$$2-$$part > $$log 2>&1 || status=1; \
		tail -8 $$log; \
	done; done; exit $$status

# duty over mismatch seeds at tt
duty: netlist
	$(PYTHON) benches/duty.py --corner tt --temp 125

# the bias over mismatch seeds at both temperature ends of every corner, outside CI for its time
bias-mismatch: netlist
	@status=0; for corner in tt ss ff; do for temp in -40 125; do \
		$(PYTHON) benches/bias.py --corner $$corner --temp $$temp --seeds 20 --slopes --folder /tmp/runs/bias/mismatch/$$corner$$temp || status=1; \
	done; done; exit $$status

# the pump at every trim code, and the ring's period after a vctrl step, at tt; outside CI for time
trim: netlist
	$(PYTHON) benches/trim.py --corner tt --temp 25

line-step: netlist
	$(PYTHON) benches/line.py --step --corner tt

CROSSINGS_DIR ?= /tmp/runs/crossings

# each block's shortest bench at the crossings outside the corners; outside CI for its time
crossings: netlist
	$(PYTHON) benches/crossings.py --folder $(CROSSINGS_DIR) $(CROSSINGS_ARGS)

# every bench with the wire load doubled, the stand-in for layout; outside CI for its time
wire2: netlist
	signoff run signoff/mdll.toml -D wire=2 -j $(SIGNOFF_JOBS)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: netlist unit pump-gain behavioural signoff pending

plots: netlist
	$(PYTHON) doc/plots.py

# the datasheet's results table from the figures of the last runs at 1x and 2x wire load
datasheet:
	$(PYTHON) doc/datasheet.py table doc/results/figures_1x.csv doc/results/figures_2x.csv doc/datasheet_results.rst --readme README.md
