CONFIG := signoff/quevix.toml
BENCH ?= conversion
CORNER ?= tt
CELLS := input_port summing_stage interstage squaring_stage bias if_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlist sim gain signoff pending test clean

all: netlist

deps:
	python3 -m pip install -q --disable-pip-version-check pytest numpy scipy klayout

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
STAGES := summing_stage squaring_stage
ACTIVE := $(STAGES) bias
PASSIVES := input_port interstage
DRAWN := $(ACTIVE) $(PASSIVES) if_buffer
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
EXTRACTED := $(ACTIVE:%=build/extracted/%.merged.spice) $(PASSIVES:%=build/extracted/%.spice) \
	build/extracted/if_buffer.merged.spice

.PHONY: layout extract rules plots

layout: $(LAYOUTS)

build/gds/%.gds: build/netlist/%.spice layout/%.py layout/drawing.py
	python3 layout/$*.py

# The passive blocks and the IF buffer take their facing ports' levels from
# the stages' layouts.
$(PASSIVES:%=build/gds/%.gds) build/gds/if_buffer.gds: $(STAGES:%=build/gds/%.gds)

# Magic's netlist holds one transistor a finger; the kit's model wants one
# transistor with ng fingers, as in the schematic. Each joined transistor takes
# the name of its schematic device, so that benches can probe it.
extract: $(EXTRACTED)

$(ACTIVE:%=build/extracted/%.merged.spice): build/extracted/%.merged.spice: build/gds/%.gds build/netlist/%.spice layout/merge_fingers.py signoff/%.toml
	mkdir -p build/extracted
	sed '/^extracted = /d' signoff/$*.toml > build/extracted/$*.magic.toml
	signoff extract build/extracted/$*.magic.toml $*
	python3 layout/merge_fingers.py --schematic build/netlist/$*.spice build/extracted/$*.spice $@

# The passive blocks hold no transistor, so Magic's netlist is their extracted one.
$(PASSIVES:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# The sign-off command does not extract a cell that holds the kit's isolbox,
# so the project runs Magic itself and adds each isolbox from its drawn marker.
build/extracted/if_buffer.spice: build/gds/if_buffer.gds build/netlist/if_buffer.spice layout/extract_own.py
	python3 layout/extract_own.py if_buffer

build/extracted/if_buffer.merged.spice: build/extracted/if_buffer.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py --schematic build/netlist/if_buffer.spice $< $@

# LU.b and the wide-metal spacing rules, measured again by the project's own
# script, because the kit's deck reports LU.b only for an N+ area wholly out of
# reach and misses two wide lines too close to each other. The same script
# checks the current density and drop of every strap net, from the currents
# at ff_hot in layout/currents.toml, which the kit's deck does not check, and
# the resistance of every signal net from its pins to the devices that it
# drives against the limits in layout/signals.toml, with Magic's typical
# figures. Every layout is checked even when one before it fails.
rules: $(LAYOUTS) layout/currents.toml layout/signals.toml
	status=0; \
	for gds in $(LAYOUTS); do python3 layout/kit_rules.py $$gds || status=1; done; \
	exit $$status

plots: $(LAYOUTS) layout/plot.py
	python3 layout/plot.py

# LONG RUNS OUTSIDE CI
# Their figures go into doc/design_notes.rst with the command that made them.
.PHONY: ramp offset-ss-cold levels model-im3 pd-toggle gain-mismatch lo-leakage rc-stages track-orders

ramp: netlist layout extract
	signoff sim signoff/sweeps/ramp.toml startup_slow --out build/signoff/ramp

offset-ss-cold: netlist layout extract
	signoff sim $(CONFIG) offset --corner ss_cold --out build/signoff/offset_ss_cold

pd-toggle: netlist layout extract
	signoff sim signoff/sweeps/pd_toggle.toml pd_toggle --out build/signoff/pd_toggle

# 60 conversion runs. JOBS caps the cores they take on a shared machine.
JOBS ?= 3

gain-mismatch: netlist layout extract
	signoff sim signoff/sweeps/gain_mismatch.toml conversion -j $(JOBS) --out build/signoff/gain_mismatch

lo-leakage: netlist layout extract
	signoff sim signoff/sweeps/lo_leakage.toml lo_leakage --out build/signoff/lo_leakage

# Both drawn stages, the input port's return loss and the whole mixer's
# conversion gain at tt on Magic's netlists, one transistor a finger, with
# capacitance only and with resistance too. The merged netlist is left out
# because joining the fingers alone moves the stage-1 gain by about 0.4 dB.
# In the whole mixer the bias and the IF buffer keep their merged netlists,
# as Magic cannot extract the IF buffer's isolbox. The runs go to scratch
# roots under build/rc, so that the extracted netlists of CI are never
# overwritten, three at a time; the mixer with resistance takes about half
# an hour. The script exits 1 where a figure misses its bar (1 % of supply
# current, 0.1 dB of a stage row, 0.3 dB of conversion gain) and 2 where a
# run fails or a figure is missing. The return loss and the RF and LO
# amplitudes at the mixer's pins are recorded without a bar.
rc-stages: netlist layout extract
	python3 layout/rc_stages.py

# Every order of the summing stage's gate tracks, one row at a time, extracted
# in a scratch root under build/track_orders, against LO coupling into the RF
# pair; the drawn orders are SUMMING_TRACKS in layout/summing_stage.py.
track-orders: netlist
	python3 layout/track_orders.py

# Gain against LO level and RF level, written to doc/data. The script also runs
# after a failed simulation, so that it lists the voided levels.
levels: netlist layout extract
	signoff sim signoff/sweeps/levels.toml conversion_level --out build/signoff/levels; \
	status=$$?; \
	python3 bench/levels.py build/signoff/levels || status=1; \
	exit $$status

# The model's two-tone IM3 against the level per tone, written to doc/data.
model-im3: netlist layout extract
	signoff sim signoff/sweeps/model_im3.toml model_im3 --out build/signoff/model_im3
	python3 doc/collect.py model-im3 build/signoff/model_im3

# MODEL
# vvp exits with 0 after a SORRY at run time, so the summary line is checked too.
MODEL_SOURCES := model/quevix_mixer.sv model/quevix_mixer_tb.sv

.PHONY: model-test

build/model/quevix_mixer_tb.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

model-test: build/model/quevix_mixer_tb.vvp
	vvp -n $< > build/model/quevix_mixer_tb.log; status=$$?; cat build/model/quevix_mixer_tb.log; exit $$status
	grep -q '^quevix_mixer_tb: [0-9]* checks, 0 failed$$' build/model/quevix_mixer_tb.log

pending:
	@cat signoff/pending

test: deps
	python3 -m pytest -q tests

clean:
	rm -rf build
