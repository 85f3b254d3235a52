XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK := ihp-sg13g2

.PHONY: all netlists venv test lane lane-slow logic blocks crossed-corners signoff plots clean

all: netlists venv

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and memory undo when many start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set undo_type memory' \
	  -n -s -q -x -o build/xschem $<
	@grep -q '^.subckt $* ' $@

test: netlists venv
	$(PYTHON) -m pytest -q tests

# the lane at typical, through signoff's corner header and cell netlist
lane: netlists venv
	signoff sim signoff/lane.toml lane --corner typ

# the RTL bench and reset test, through signoff
logic: netlists venv
	signoff sim signoff/lane.toml logic --corner typ

# block runs, RTL calibration and the model at slow, through signoff
blocks: netlists venv
	signoff sim signoff/lane.toml blocks --corner slow --samples 0

# the lane at slow
lane-slow: netlists venv
	signoff sim signoff/lane.toml lane --corner slow

# every block bench at the four crossed corners, two runs at a time, outside CI
crossed-corners: netlists venv
	$(PYTHON) benches/crossed.py

signoff: netlists venv
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || exit 1; done

plots: venv
	$(PYTHON) -m model.channel plot doc/channel_loss.png

clean:
	rm -rf build/xschem build/runs build/signoff
