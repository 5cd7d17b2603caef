CONFIG := signoff/quevix.toml
BENCH ?= conversion
CORNER ?= tt
CELLS := input_port summing_stage interstage squaring_stage bias if_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlist sim gain signoff pending test clean

all: netlist

deps:
	python3 -m pip install -q --disable-pip-version-check pytest numpy klayout

netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/netlist.sh
	bash design/netlist.sh $*

# one bench at one corner while designing
sim: netlist layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gain: deps netlist layout extract
	signoff sim $(CONFIG) conversion --corner tt

signoff: netlist layout extract
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# DRAWN CELLS
LAYOUTS := build/gds/summing_stage.gds build/gds/squaring_stage.gds
EXTRACTED := build/extracted/summing_stage.merged.spice build/extracted/squaring_stage.merged.spice

.PHONY: layout extract rules plots

layout: $(LAYOUTS)

build/gds/%.gds: build/netlist/%.spice layout/draw.py
	python3 layout/draw.py $*

# Magic's netlist holds one transistor a finger; the kit's model wants one
# transistor with ng fingers, as in the schematic.
extract: $(EXTRACTED)

build/extracted/%.merged.spice: build/gds/%.gds layout/merge_fingers.py signoff/%.toml
	mkdir -p build/extracted
	sed '/^extracted = /d' signoff/$*.toml > build/extracted/$*.magic.toml
	signoff extract build/extracted/$*.magic.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# LU.b and the wide-metal spacing rules, measured again by the project's own
# script, because the kit's deck reports LU.b only for an N+ area wholly out of
# reach and misses two wide lines too close to each other.
rules: $(LAYOUTS)
	python3 layout/kit_rules.py build/gds/summing_stage.gds
	python3 layout/kit_rules.py build/gds/squaring_stage.gds

plots: $(LAYOUTS) layout/plot.py
	python3 layout/plot.py

# LONG RUNS OUTSIDE CI
# Their figures go into doc/design_notes.rst with the command that made them.
.PHONY: ramp offset-ss-cold

ramp: netlist layout extract
	signoff sim signoff/sweeps/ramp.toml startup_slow --out build/signoff/ramp

offset-ss-cold: netlist layout extract
	signoff sim $(CONFIG) offset --corner ss_cold --out build/signoff/offset_ss_cold

pending:
	@cat signoff/pending

test: deps
	python3 -m pytest -q tests

clean:
	rm -rf build
