# Lory-split
.DELETE_ON_ERROR:

LEAVES := bias stage1 cmfb1 trimdac stage2 cmfb2
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/lory_split.toml
PYTHON ?= python3

.PHONY: all netlist schematics typical test signoff tables rules clean

all: netlist

# Leaf netlists from the xschem schematics, checked against their sources
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/src/%.cir xschem/netlist.sh
	bash xschem/netlist.sh xschem/$*.sch build/netlist
	$(PYTHON) xschem/draw.py --check $*

# Redraw the schematics after a change of a leaf source
schematics:
	$(PYTHON) xschem/draw.py --all

# Typical-corner benches and their table
typical: netlist
	$(PYTHON) tools/typical.py

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

tables:
	$(PYTHON) tools/device_tables.py

# LU.b and wide-metal spacing on the drawn core
rules:
	$(PYTHON) -m lory_split.layout_rules build/layout/core.gds --cell core

clean:
	rm -rf build
