# Quevix

Quevix is a 2.45 GHz low-IF downconversion mixer for a Bluetooth-class
receiver on IHP SG13G2. It runs from 1.2 V (1.08 to 1.32 V, -40 to 85 C) on
the sg13_lv devices and gives a differential voltage conversion gain at a
2 MHz IF. The core is the two-stage squaring multiplier: eight matched nMOS
in summing pairs form A1 (vx + vy) and A1 (vx - vy) on rppd loads, and a
quad of four nMOS squares both and takes the difference. Only two devices
are stacked between vdd and vss in any branch.

```
 rf_p,rf_n --[input_port Xrf]-- x --+                     +- sum -+
                                    +--[summing_stage]----+       +--[squaring_stage]-- out --[if_buffer]-- if_p,if_n
 lo_p,lo_n --[input_port Xlo]-- y --+                     +- dif -+
            [bias]: nbias (every tail and sink), vb1 (stage-1 gates), vb2 (quad gates)
```

## Results

All figures below are from the schematic (the five leaf cells as
transistors, with junction areas and the estimated wire loads of the top),
taken from one `signoff run signoff/quevix.toml` of this revision. No block
is drawn yet, so no figure comes from an extracted layout, and the model is
not built, so none comes from the model.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, dB | at least -3 at tt, -9 at every corner | -1.13 | -1.79 | -5.89 | 3.43 | -3.34 | met |
| Gain spread, dB | at most 11 | 9.32 over the corners | | | | | met |
| Supply current, mA | at most 4 at tt | 2.80 | 1.56 | 2.01 | 3.68 | 4.36 | met |
| Sink margin, mV | at least 150 at ss_cold | 266 | 325 | 209 | 348 | 181 | met |
| Output offset, 3 sigma of 30 samples, mV | at most 40 | 25.9 | | | | | met |
| Bias start-up, us | at most 20 | 9.30 | 9.47 | 9.40 | 9.15 | 9.12 | met |
| Two-tone IIP3 (stretch), dBm | at least -5 at tt | -1.44 | | | | | met |
| DSB noise figure estimate (stretch), dB | at most 18 at tt | 35.9 | | | | | not met |
| Model IIP3 and model gain agreement | | | | | | | not built |

The noise figure is an estimate from ngspice `.noise` runs with the LO
frozen at its peak and at its zero crossing, averaged, since ngspice has
no periodic noise analysis. The rows that are not met, and the parts that
are not built yet, are listed in `signoff/pending` with their reasons.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | input | RF, 100 ohm differential termination, AC coupled |
| lo_p, lo_n | input | LO, 100 ohm differential termination, AC coupled |
| if_p, if_n | output | IF from the source followers, DC coupled, for 10 kohm in parallel with 2 pF |

## Use

Two commands do everything on a fresh machine with the tools below:

    make gain     # netlists the cells and runs the conversion bench at tt
    make test     # the tests of the project's own measurement code

`make sim BENCH=headroom CORNER=ss_cold` runs one bench at one corner,
`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

Required tools: ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command
installed on the machine. The last line of `signoff run` is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Changes from the published design

The circuit follows "A Low-Supply-Voltage, Wide-Bandwidth CMOS Analog
Multiplier and Its Application to a 2.4GHz RF Downconversion Mixer",
section 2.1. We changed it as follows.

- Supply. The published design ran at 2 V and 3 V. Quevix runs at 1.2 V on
  the sg13_lv devices, so every stack holds two devices and the first
  stage, the quad and the follower sinks were sized for their margins at
  1.08 V.
- Resistors. All loads and bias resistors are the kit's rppd, whose sheet
  resistance moves by about 10 % over process and 170 ppm/K with
  temperature. Their sizes were set from the simulated operating point.
- Bias. A constant-gm beta multiplier with a start-up circuit was added.
  It holds gm1 R1 nearly constant over process and temperature, and its
  vb1 and vb2 replicas set the gate levels of both stages.
- Interstage coupling. Sum and dif reach the quad through cap_cmim, and the
  quad's gates sit on vb2. At 1.08 V the stage-1 drops move too much over
  temperature for DC coupling, and the coupling also blocks the DC
  imbalance between sum and dif, which would otherwise dominate the offset.
- Buffer. An IF buffer of two nMOS source followers in the kit's isolated
  p-well, with the bulk on the source and nMOS sinks, drives the 10 kohm
  and 2 pF load.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | xschem leaf schematics and symbols, and the netlister script |
| `netlist/` | the hand-written top `quevix` with its wire loads |
| `bench/` | ngspice decks and the measurement script `mixmeas.py` |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | tests of the measurement code and the planted faults |
| `doc/` | design review table and design notes |
