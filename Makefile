CONFIG := signoff/quevix.toml
BENCH ?= conversion
CORNER ?= tt
CELLS := input_port summing_stage squaring_stage bias if_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist sim gain signoff pending test check clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/netlist.sh
	bash design/netlist.sh $*

# one bench at one corner while designing
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gain: netlist
	signoff sim $(CONFIG) conversion --corner tt

signoff: netlist
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

test:
	python3 -m pytest -q tests

check: netlist
	bash bench/check.sh

clean:
	rm -rf build
