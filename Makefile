CONFIG := signoff/quevix.toml
BENCH ?= conversion
CORNER ?= tt
CELLS := input_port summing_stage squaring_stage bias if_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlist sim gain signoff pending test clean

all: netlist

deps:
	python3 -m pip install -q --disable-pip-version-check pytest numpy

netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/netlist.sh
	bash design/netlist.sh $*

# one bench at one corner while designing
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gain: deps netlist
	signoff sim $(CONFIG) conversion --corner tt

signoff: netlist
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

test: deps
	python3 -m pytest -q tests

clean:
	rm -rf build
