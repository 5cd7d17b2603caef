# Quevix

Quevix is a 2.45 GHz low-IF downconversion mixer for a Bluetooth-class
receiver on IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V, -40 to 85 C) on
the sg13_lv devices and gives a differential voltage conversion gain at a
2 MHz IF. The core is the two-stage squaring multiplier: eight matched nMOS
in summing pairs form A1 (vx + vy) and A1 (vx - vy) on rppd loads, and a
quad of four nMOS squares both and takes the difference. Only two devices
are stacked between vdd and vss in any branch.

```
 rf_p,rf_n --[input_port Xrf]-- x --+                     +- s1 -+                 +- sum -+
                                    +--[summing_stage]----+      +--[interstage]---+       +--[squaring_stage]-- out --[if_buffer]-- if_p,if_n
 lo_p,lo_n --[input_port Xlo]-- y --+                     +- d1 -+                 +- dif -+
            [bias]: nbias (every tail and sink), vb1 (stage-1 gates), vb2 (quad gates)
```

All six blocks are drawn by script (one file a block in `layout/`, on the
shared helpers of `layout/drawing.py`) and signed off as
extracted netlists (plots in `doc/input_port.png`, `doc/summing_stage.png`,
`doc/interstage.png`, `doc/squaring_stage.png`, `doc/bias.png` and
`doc/if_buffer.png`). The stages are common-centroid arrays with
dummies; every strap that carries a DC current is drawn for its current at
ff_hot with a factor of two, each supply enters over the plate that gathers
its current, and the ports lie on the edges that face the next blocks, each
pair's halves side by side. The input port mirrors its two MIMs about its
centre line with the termination between the pins, and the interstage's
four MIMs form a 2 x 2 common-centroid array; both take their facing ports'
levels from the stages' layouts. The bias holds its reference pair
interdigitated with dummies, its pMOS mirror and its resistors each in one
row with dummies, and takes every connection from the netlist, so that a
slip in its schematic reaches the layout. The IF buffer holds each follower
in the kit's isolbox, mirrored about the centre line, and its sinks in one
row with dummies. The sign-off command does not extract a cell with an
isolbox, so the IF buffer's extracted netlist is the project's own
(`layout/extract_own.py`: Magic's netlist and capacitances, every
transistor and both isolboxes matched to the schematic). The top carries
only the estimated routes between the blocks.

## Results

The datasheet, `doc/datasheet.rst`, describes the IP for a chip team, with
its curves and the use of the real-number model. The table below matches
its performance table. The figures come from the CI run of commit d3b34f1
(`signoff run signoff/quevix.toml`, SIGNOFF PASS), with every block drawn
and every signal path sized for resistance.
"Extracted blocks" means all six blocks from their layouts (capacitance
only; the fingers of each transistor joined into one by
`layout/merge_fingers.py`), joined by the top's estimated routes between
the blocks. "Model" means the real-number SystemVerilog model, fitted at
the same corner from block sweeps of the extracted blocks. The standby,
wake and bias rows are the project's own.

With only the stages drawn, the conversion gain read -1.11 dB at tt (CI run
of commit 73699bf). Splitting the top's wire loads into in-cell and
between-cell parts took it to -0.91 dB; drawing the interstage and the
input ports took it to -1.42 dB, and the interstage's bridge resistors,
doubled to 8.3 kohm in the schematic, won it back to -0.97 dB at a cost of
0.8 dB in the noise estimate; the interstage's outputs, mirrored so that the
sum and dif sides load the stage-1 drains alike, took it to -0.89 dB. The
IF buffer drawn left it at -0.89 dB. The bias drawn first took it to
-1.28 dB, because its folded resistors carried more head resistance than
the schematic's single devices and the reference current fell from 49.9 to
47.9 uA; with the schematic split into the drawn segments and their lengths
set again it read -0.89 dB. Every signal path sized for resistance (at
most 1 ohm from each input pin to its termination and 5 ohm from every port
to its devices) took it to -2.02 dB, because the wider paths load the
stage-1 drains (`signoff sim` runs, recorded in `doc/design_notes.rst`).
With wiring resistance extracted as well, the mixer reads 0.17 dB below its
capacitance-only figure (`make rc-stages`, Magic's netlists).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, dB | at least -3 at tt, -9 at every corner | -2.02 | -2.84 | -5.30 | 0.89 | -3.03 | extracted blocks | met |
| Gain spread, dB | at most 11 | 6.19 over the corners | | | | | extracted blocks | met |
| IIP3, dBm | at least -10 | -1.90 | -4.24 | -1.88 | -2.64 | -0.70 | model | met |
| Model gain less transistor gain, dB | at most 1 | 0.04 | 0.07 | 0.05 | 0.05 | 0.04 | model and extracted blocks | met |
| Output offset, 3 sigma of 30 samples, mV | at most 40 | 26.4 | | | | | extracted blocks with mismatch | met |
| Supply current, mA | at most 4 at tt | 3.53 | 2.31 | 2.70 | 4.56 | 5.00 | extracted blocks | met |
| Sink margin, mV | at least 150 at ss_cold | 347 | 370 | 210 | 522 | 299 | extracted blocks | met |
| Bias start-up, us | at most 20 | 8.80 | 9.04 | 8.93 | 8.65 | 8.57 | extracted blocks | met |
| Standby current with pd high, uA | at most 1 at tt, 10 at every corner | 0.059 | 0.0002 | 0.14 | 0.009 | 2.75 | extracted blocks | met |
| Wake time from pd falling, us | at most 20 | 1.43 | 1.88 | 1.77 | 1.13 | 1.10 | extracted blocks | met |
| Bias current over 30 mismatch samples | sigma/mean at most 6 %, each in 25 to 100 uA, at ss_cold | | 3.90 %, 32.8 to 38.3 uA | | | | extracted bias with mismatch | met |
| Two-tone IIP3 (stretch), power mean of the 1 and 4 MHz products, dBm | at least -5 at tt | -0.60 | | | | | extracted blocks | met |
| DSB noise figure estimate (stretch), dB | at most 18 at tt | 33.3 | | | | | extracted blocks | not met |

Each drawn block carries its own rows, in a configuration of kind analog at
tt and two extremes of the corners: zero DRC errors, an LVS match, and a
bench of the block with its real load. These figures and the crossings
below come from the CI run of commit d3b34f1, all from the extracted block
under test.

| Row | Limit | Figures | Configuration |
|---|---|---|---|
| Input port return loss at 2.45 GHz into the stage-1 gates, dB | at least 10 | 22.86, 20.58, 22.85 at tt, ss_hot, ff_cold | `input_port.toml` |
| Stage-1 gain at 2.45 GHz into the interstage, dB | at least 3.5 at tt, 1.2 at every corner | 3.25 (not met), 1.78, 4.93 at tt, ss_hot, ff_cold | `summing_stage.toml` |
| Interstage transfer at 2.45 GHz into the quad gates, dB | at least -2.8 at tt, -4.3 at every corner | -2.22, -2.36, -2.10 at tt, ss_hot, ff_cold | `interstage.toml` |
| Quad cross slope, 1/V | at least 8.4 at tt, 7.0 at every corner | 10.31, 9.70, 10.30 at tt, ss_hot, ff_cold | `squaring_stage.toml` |
| Bias reference current after a start from the zero-current state, uA | 25 to 100 | 49.9, 35.5, 67.6 at tt, ss_cold, ff_hot | `bias.toml` |
| Follower sink margin at 1.08 V, LO applied, mV | at least 150 | 274, 370, 163 at tt, ss_cold, ff_hot | `if_buffer.toml` |
| Follower gain at 2 MHz into 10 kohm and 2 pF at 1.08 V (stretch), dB | at least -2 | -1.14, -1.06, -1.20 at tt, ss_cold, ff_hot | `if_buffer.toml` |

Every block passes DRC and LVS in its own configuration but the IF buffer,
whose LVS the sign-off command cannot run: it does not read the kit's
isolbox in a schematic. That item is pending with its reason, and the
project's own extraction, which matches every transistor and both
isolboxes of the drawn buffer to its schematic, stands in (its planted
fault, p-well ties left unjoined, is caught). The IF buffer's configuration
therefore ends in SIGNOFF OPEN. So does the summing stage's: its stage-1 gain
at tt misses its 3.5 dB floor since every signal path was sized for
resistance, because the wider paths in it and in the interstage load the
stage-1 drains; the floor and the resistance limits cannot both hold on
this floorplan, and the row is listed in `signoff/pending` with its
attempts. Every other configuration ends in SIGNOFF PASS.

The stage floors each spend half of the conversion gain's margin on the
extracted blocks as they stood when they were set, and the interstage's
floors half of the margin with four blocks drawn (2.11 dB at tt, 4.92 dB at
ss_hot), so a block that meets its own row cannot alone pull the gain at tt
below -3 dB. CI also runs the crossings of the ranges (`crossings.toml`,
extracted blocks: gain -6.58 to 1.90 dB, a span of 8.5 dB against the
project's 11 dB, and a smallest sink margin of 163 mV) and the device
margins inside the multiplier cells (`margins.toml`, on the same netlists:
smallest quad overdrive over an LO cycle 24.7 mV at ss_cold_high), and the
project's own check of the kit's LU.b and wide-metal spacing rules and of
the strap currents at ff_hot against the kit's current-density limits on
the six drawn layouts (`make rules`, currents in `layout/currents.toml`),
with the resistance of each signal net from its pins to the devices that it
drives (limits in `layout/signals.toml`).

The noise figure is an estimate from ngspice `.noise` runs with the LO
frozen at its peak and at its zero crossing in both stages, averaged, since
ngspice has no periodic noise analysis. Two attempts on the interstage
cell took it from 35.0 to 30.6 dB. A third, a larger quad, gave 29.9 dB but
took the gain spread over the crossings past the project's 11 dB and was not
kept. With the stages redrawn for their currents it read 31.2 dB, and with
the input ports and the interstage drawn and the bridges doubled it read
32.2 dB, and with every signal path sized for resistance it reads 33.3 dB. The analysis in the design notes shows that the loads' thermal
noise and the noise in the RF band alone reach 18 dB at this gain, so the
stretch row stays listed as not met. The rows that are not met, the
findings still open and the parts that are not built yet are listed in
`signoff/pending` with their reasons. The design notes in
`doc/design_notes.rst` keep every change and failure, and
`doc/design_review.rst` the review findings with what covers each.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | input | RF, 100 ohm differential termination, AC coupled |
| lo_p, lo_n | input | LO, 100 ohm differential termination, AC coupled |
| if_p, if_n | output | IF from the source followers, DC coupled, for 10 kohm in parallel with 2 pF |
| pd | input | power-down, 1.2 V CMOS level, high is off |

## Use

Two commands do everything on a fresh machine with the tools below:

    make gain     # netlists the cells, draws and extracts the six blocks, runs the conversion bench at tt
    make test     # the tests of the project's own measurement, fit, model and layout code

`make sim BENCH=headroom CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs every configuration, `make layout`, `make extract` and
`make rules` draw, extract and check the six blocks, and `.ci/run` is what
CI runs. `make model-test` runs the known-answer testbench of the model.
Nine longer runs stay outside CI: `make ramp` (a 1 ms supply ramp at tt,
ss_cold and ss_hot), `make offset-ss-cold` (30 mismatch samples at
ss_cold), `make pd-toggle` (pd switched three times with RF and LO
running, at tt, ss_cold and ss_hot), `make gain-mismatch` (the conversion
gain of 30 mismatch samples at ss_cold and ss_hot), `make lo-leakage` (LO
leakage at the RF pins and the IF DC level with RF off, at tt),
`make rc-stages` (both drawn stages, the input port's return loss and the
whole mixer's conversion with and without wiring resistance, at tt), `make track-orders` (the LO-to-RF coupling of every order of the
summing stage's gate tracks), `make levels` (gain
against LO level and against RF level up to compression at tt, ss_cold and
ss_hot) and `make model-im3` (the model's two-tone products against level
at the same corners). The first seven are recorded in the design notes, and
the last two write their curves to `doc/data`, from which
`python3 doc/plots.py` draws the datasheet's plots (it needs matplotlib,
which CI does not install).

Required tools: ngspice, xschem, Magic, Icarus Verilog (iverilog and vvp), KLayout's
Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy,
SciPy and pytest, and `signoff`, the
sign-off command installed on the machine. The last line of `signoff run`
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Changes from the published design

The circuit follows "A Low-Supply-Voltage, Wide-Bandwidth CMOS Analog
Multiplier and Its Application to a 2.4GHz RF Downconversion Mixer",
section 2.1. We changed it as follows.

- Supply. The published design ran at 2 V and 3 V. Quevix runs at 1.2 V on
  the sg13_lv devices, so every stack holds two devices and the first
  stage, the quad and the follower sinks were sized for their margins at
  1.08 V.
- Resistors. The stage-1 loads and the bias resistors are the kit's rppd,
  whose sheet resistance moves by about 10 % over process and 170 ppm/K
  with temperature. The quad's loads R2 are silicided poly (rsil), whose
  +3100 ppm/K cancels most of the quad's mobility drift over temperature,
  which the bias does not track. About two thirds of the bias resistor Rb
  is rsil too. Their sizes were set from the simulated operating point.
- Bias. A beta multiplier with a start-up circuit was added, and its vb1
  and vb2 replicas set the gate levels of both stages. Its reference pair
  (K = 8, 0.35 um long) is sized for mismatch, and the rsil part of Rb
  holds the rise of its current from -40 C to 85 C near that of the
  first cut, whose 0.13 um pair was flattened by short-channel effects.
  It holds gm1 R1, and so the stage-1 gain, within 1.3 dB from -40 C to
  85 C at each process corner.
- Interstage coupling. Sum and dif reach the quad through cap_cmim, and the
  quad's gates sit on vb2. At 1.08 V the stage-1 drops move too much over
  temperature for DC coupling, and the coupling also blocks the DC
  imbalance between sum and dif, which would otherwise dominate the offset.
  The quad-gate bias bridges each sum gate to both dif gates, with a tap to
  vb2 on every bridge, so that the bias resistors' noise common to a sum
  and a dif gate cancels at the IF. The bridges were doubled to 8.3 kohm
  when the interstage was drawn: each stage-1 drain sees the quad-gate node
  through its MIM almost one for one, so the bridges' load there won back
  what the drawn plates cost.
- Buffer. An IF buffer of two nMOS source followers in the kit's isolated
  p-well, with the bulk on the source and nMOS sinks, drives the 10 kohm
  and 2 pF load.
- Power-down. The input pd was added. It acts in the bias cell only, where
  one inverter and six switches hold the mirror's gate line at vdd and the
  tail, replica and loop nodes at vss, so every branch is off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | xschem leaf schematics and symbols, and the netlister script |
| `netlist/` | the hand-written top `quevix` with its wire loads |
| `layout/` | the layout script of the six blocks, the finger merge of the extracted netlists, the IF buffer's own extraction, the kit-rule script and the layout plot script |
| `bench/` | ngspice decks, the measurement script `mixmeas.py` and the level-sweep table script |
| `model/` | the real-number SystemVerilog model, its testbenches and its fit `fit.py` |
| `signoff/` | sign-off configurations, the locked limits, `pending`, and the longer runs in `sweeps/` |
| `tests/` | tests of the measurement, fit, model and layout code, the planted faults, and the model's planted bugs in `cases/` |
| `doc/` | datasheet, design review table, design notes, plots, their scripts and the recorded tables in `data/` |
