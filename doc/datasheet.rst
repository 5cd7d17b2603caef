Quevix datasheet
================

Quevix is a 2.45 GHz low-IF downconversion mixer for a Bluetooth-class
receiver on IHP SG13G2. It runs from 1.2 V on the sg13_lv devices and gives a
differential voltage conversion gain to a 2 MHz IF. The core is a two-stage
squaring multiplier. Four nMOS pairs in stage 1 form A1 (vx + vy) and
A1 (vx - vy) on rppd loads, and a quad of four nMOS squares both and takes
the difference, so the IF is proportional to vx vy. No branch stacks more
than two devices between vdd and vss.

Function
--------

.. code-block:: text

    rf_p,rf_n --[input_port]-- x --+                 +- s1 -+                +- sum -+
                                   +-[summing_stage]-+      +-[interstage]---+       +-[squaring_stage]-- out --[if_buffer]-- if_p,if_n
    lo_p,lo_n --[input_port]-- y --+                 +- d1 -+                +- dif -+
               [bias]: nbias (every tail and sink), vb1 (stage-1 gates), vb2 (quad gates)

- Each input port (drawn) terminates its pins in 100 ohm of rppd and
  couples them through 50 um cap_cmim to the stage-1 gates, which sit on
  vb1.
- The summing stage (drawn) holds pairs A and C on the RF and pairs B and D
  on the LO, each on its own tail.
- The interstage cell (drawn) couples sum and dif to the quad through
  25 um cap_cmim. Its gate bias bridges each sum gate to both dif gates
  through 8.3 kohm, with a tap to vb2 on every bridge, so that slow noise
  common to a sum gate and a dif gate cancels at the IF.
- The squaring stage (drawn) is the quad on one tail, with silicided-poly
  loads whose temperature coefficient offsets the quad's mobility drift.
- The bias (drawn) is a beta multiplier with a start-up circuit. Its reference
  pair (K = 8, 0.35 um long) is sized for mismatch, and part of its source
  resistor is silicided poly, which trims the rise of the current with
  temperature. It holds the stage-1 gain within about 1.3 dB from -40 C to
  85 C at each process corner, and sets vb1 and vb2 from replicas of one
  device of each stage.
- The IF buffer (drawn) is a pair of nMOS source followers in isolated
  p-wells, with the bulk on the source, on nMOS sinks.
- The power-down input pd acts in the bias cell only. While it is high the
  mirror's gate line is held at vdd and nbias, vb1, vb2 and the loop's own
  nodes at vss, so no branch carries current.

Every block is drawn by its own script in ``layout/`` (one file a block,
named after it, on the shared helpers of ``layout/drawing.py``). The stages
are common-centroid arrays with dummies and tie rings. Every strap that
carries a DC current is drawn for its current at ff_hot with a factor of
two, and each supply enters over the plate that gathers its current. Every
signal net reaches the devices that it drives within 5 ohm of its port, and
each input pin reaches the termination within 1 ohm, at Magic's figures
(``layout/signals.toml``). The gate ports lie on the west edges and the
drain ports on the east edges, each pair's halves side by side; the summing
stage's gate ports run y_p, y_n, x_n, x_p from north to south, so that the
RF pair lies on the side of the tails. The input port mirrors its two MIMs
about its centre line, their bottom plates on the pins at the west edge and
the termination between them, each capacitor on the side of the stage port
that its output faces, so that the LO's port is the RF's mirrored; vb1
crosses the cell from its south edge to its north edge, so that one bias
line passes through both ports. The interstage's four MIMs
form a 2 x 2 common-centroid array, each pair on a diagonal, beside one row
of its twelve bridge and tap resistors. Both passive blocks take the levels
of their ports from the facing stages' layouts, so that every pair between
blocks can run as two straight straps of equal length. The bias holds its
reference pair interdigitated with dummies (MK in four slots around MREF),
its pMOS mirror in one row of unit fingers with dummies, and Rb between the
two replica resistors in one row with dummies; nbias, vb1 and vb2 leave its
north edge, each between two vss lines, and pd enters at its south edge.
The IF buffer holds each follower in its own isolbox, the two mirrored
about the centre line, and both sinks in one row with dummies. Its
extracted netlist is the project's own (``layout/extract_own.py``), because
the sign-off command does not extract the isolbox.

.. image:: input_port.png
   :width: 40%

.. image:: summing_stage.png
   :width: 100%

.. image:: interstage.png
   :width: 50%

.. image:: squaring_stage.png
   :width: 60%

.. image:: bias.png
   :width: 60%

.. image:: if_buffer.png
   :width: 80%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - rf_p, rf_n
     - input
     - RF, 100 ohm differential termination, AC coupled
   * - lo_p, lo_n
     - input
     - LO, 100 ohm differential termination, AC coupled
   * - if_p, if_n
     - output
     - IF from the source followers, DC coupled, for 10 kohm in parallel
       with 2 pF differential
   * - pd
     - input
     - power-down, 1.2 V CMOS level, high is off

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - RF
     - 2.45 GHz band from a 100 ohm differential source
   * - LO
     - 400 mVpp differential EMF behind 100 ohm (200 mVpp at the pins),
       characterised from 100 to 800 mVpp
   * - IF load
     - 10 kohm in parallel with 2 pF, differential
   * - Bias reference current
     - 50 uA at tt, 35 to 68 uA over the corners

Performance
-----------

The figures come from ``signoff run signoff/quevix.toml`` in the CI run of
commit d3b34f1 (SIGNOFF PASS), with every block drawn and every signal path
sized for resistance. "Extracted blocks"
means all six blocks from their layouts (capacitance only), joined by the
top's estimated routes between the blocks. With only the stages drawn the
conversion gain read -1.11 dB at tt (CI run of commit 73699bf); the drawn
passive blocks cost 0.51 dB against their estimates, the interstage's
bridge resistors, doubled to 8.3 kohm, won it back to -0.97 dB, and its
outputs, mirrored so that the sum and dif sides load the stage-1 drains
alike, took it to -0.89 dB. The drawn IF buffer and bias left it there
(design notes, "Input port and interstage drawn" and "Bias and IF buffer
drawn"). Holding every signal path within 5 ohm of its port, and each input
pin within 1 ohm of its termination, took it to -2.02 dB, because the wider
paths load the stage-1 drains; with wiring resistance extracted as well the
mixer reads 0.17 dB lower (design notes, "Blocks made ready for
assembly").
Conversion gain is the 2 MHz amplitude across the IF load over the 2.45 GHz
amplitude at the RF pins, with the LO at 2.448 GHz. IIP3 is referred to the
available power per tone of the 100 ohm source, with tones f1 at 2.452 GHz
and f2 at 2.453 GHz and the LO at 2.45 GHz. The transistors' two-tone
figure is the power mean of the two third-order products, 2 f1 - f2 and
2 f2 - f1, which fall at 1 MHz and 4 MHz at the IF; the 1 MHz product
shares its frequency with the tones' second-order product f2 - f1. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C), with the kit's
worst-case passives at the slow corners and best-case at the fast ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - Conversion gain (dB)
     - at least -3 at tt, -9 at every corner
     - -2.02
     - -2.84
     - -5.30
     - 0.89
     - -3.03
     - extracted blocks
   * - Gain spread over the corners (dB)
     - at most 11
     - 6.19
     -
     -
     -
     -
     - extracted blocks
   * - IIP3 (dBm)
     - at least -10
     - -1.90
     - -4.24
     - -1.88
     - -2.64
     - -0.70
     - model
   * - Model gain less transistor gain, magnitude (dB)
     - at most 1
     - 0.04
     - 0.07
     - 0.05
     - 0.05
     - 0.04
     - model and extracted blocks
   * - Output offset, 3 sigma of 30 mismatch samples (mV)
     - at most 40
     - 26.4
     -
     -
     -
     -
     - extracted blocks with mismatch
   * - Supply current (mA)
     - at most 4 at tt
     - 3.53
     - 2.31
     - 2.70
     - 4.56
     - 5.00
     - extracted blocks
   * - Follower sink margin (mV)
     - at least 150 at ss_cold
     - 347
     - 370
     - 210
     - 522
     - 299
     - extracted blocks
   * - Bias start-up (us)
     - at most 20
     - 8.80
     - 9.04
     - 8.93
     - 8.65
     - 8.57
     - extracted blocks
   * - Standby current, pd high (uA)
     - at most 1 at tt, 10 at every corner
     - 0.059
     - 0.0002
     - 0.14
     - 0.009
     - 2.75
     - extracted blocks
   * - Wake time from pd falling (us)
     - at most 20
     - 1.43
     - 1.88
     - 1.77
     - 1.13
     - 1.10
     - extracted blocks
   * - Bias reference current over 30 mismatch samples, sigma over mean
     - at most 6 %, every sample in 25 to 100 uA, at ss_cold
     -
     - 3.90 %, 32.8 to 38.3 uA
     -
     -
     -
     - extracted bias with mismatch
   * - Two-tone IIP3, stretch (dBm)
     - at least -5 at tt
     - -0.60
     -
     -
     -
     -
     - extracted blocks
   * - DSB noise figure estimate, stretch (dB)
     - at most 18 at tt
     - 33.3, not met
     -
     -
     -
     -
     - extracted blocks, .noise estimate

The specification limits the supply current at typical only. Both fast
corners draw more than 4 mA, because the bias raises every current there.
The offset row is judged as the mean plus and minus three sigma of the 30
samples (-19.1 mV and 26.4 mV). The standby and wake rows and the bias rows
are the project's own. The standby current is the mean supply current with
pd high, the LO running and RF off. The wake time runs from pd falling until
the bias current and every bias node of the signal path stay within 1 % of
their final values, with RF and LO off. The noise figure is an
estimate from ngspice ``.noise`` runs with the LO frozen at its peak and at
its zero crossing in both stages, averaged, since ngspice has no periodic
noise analysis. It misses the stretch row after three attempts, and the
analysis in the design notes ("Noise attempts") puts the row out of reach
for this architecture at a 2 MHz IF. The thermal noise of the quad's loads
and the noise that arrives in the RF band alone reach 18 dB at this gain.

CI also runs five crossings of the ranges on the extracted blocks
(``signoff/crossings.toml``), such as slow devices with low-resistance
passives at 1.08 V and 85 C and fast devices with high-resistance passives
at 1.32 V and -40 C, and the device margins inside the multiplier cells on
the same netlists (``signoff/margins.toml``).

Power-down
----------

pd is driven by the chip's control logic at the supply's CMOS levels. While
it is high, the mirror's gate line is held at vdd and nbias, vb1, vb2, the
loop node and the start-up node at vss, so no tail, sink or replica carries
current, and the start-up's weak pull-up is cut. The switches sit on bias
nodes only. Their cost to the conversion gain at tt was below 0.0001 dB
(design notes).

After pd falls, the start-up circuit restarts the loop within about 25 ns,
and vb1 then recharges the input capacitors. The stage-1 tails settle last.
The wake time in the table above is the time until every bias node of the
signal path stays within 1 % of its final value, at most 1.88 us (ss_cold).
``make pd-toggle`` switched pd off for 1 us and on for 4 us three times with
RF and LO running, at tt, ss_cold and ss_hot, at commit 10c1784, before
the signal paths were sized for resistance. The gains of the three wakes,
2 us and 3 us after each fall, agreed within 0.004 dB and matched the
conversion bench at each corner, and the bias current was back within 1 %
21 to 33 ns after each fall.

Curves
------

Gain against LO level, ``make levels`` at commit 295c959, the circuit of the
run above (extracted blocks, RF at -30 dBm). The gain still rises at
800 mVpp, so a stronger LO buys gain at the cost of LO power.

.. image:: gain_vs_lo.png

Gain against RF level up to compression, from the same run, with the LO at
400 mVpp. The input 1 dB compression point is -11.0 dBm at tt,
-13.3 dBm at ss_cold and -11.2 dBm at ss_hot.

.. image:: compression.png

Model two-tone output against the level per tone, ``make model-im3`` at
commit 295c959, with the same circuit (model fitted at each corner). The
products rise at 3 dB per dB until the RF reaches the limit of the cubic,
above about -10 dBm per tone, where the model saturates.

.. image:: model_im3.png

Conversion gain (extracted blocks) and IIP3 (model) over the five corners, from
the ``signoff run`` above. The dotted lines are the limits.

.. image:: corners.png

Output offset of the 30 mismatch samples at tt, from the same run.

.. image:: offset_histogram.png

The plots are made by ``python3 doc/plots.py`` from the tables in
``doc/data``, which ``bench/levels.py`` (for ``make levels``) and
``doc/collect.py`` (for the other runs) write from the run folders. Each
table's first line names its command and run folder.

Real-number model
-----------------

``model/quevix_mixer.sv`` is a real-number SystemVerilog module for the
chip's mixed-signal simulations:

    if_out = pole( GAIN rf (1 - C3 rf^2) lo + OFFSET )

where rf and lo are the differential voltages at the RF and LO pins, if_out
is the differential IF across the load, and pole is one real pole at
POLE_HZ. The RF is held at the cubic's peak, 1 / sqrt(3 C3), above which
the output saturates instead of folding back. While pd is high (or unknown)
the output is exactly zero. After pd falls it stays zero for T_WAKE_NS and
then rises from zero through the pole. The module updates every STEP_PS
(1 ps by default), samples pd once a step, and declares
``timescale 1ps / 1fs``. This instance carries the tt row of the
parameter table further down:

.. code-block:: systemverilog

    quevix_mixer #(
        .GAIN(15.47), .C3(9.75), .OFFSET(0.0), .POLE_HZ(87.4e6), .T_WAKE_NS(1434)
    ) mixer (
        .rf_in(rf_pins), .lo_in(lo_pins), .pd(pd), .if_out(if_diff)
    );

The fit (``model/fit.py``, the ``model`` bench of ``signoff/quevix.toml``)
takes the parameters at each corner from DC and AC block sweeps: the
stage-1 transfer over the LO swing, the quad's conversion and third-order
term at each LO level, the follower's gain, the input network and stage-1
pole, and the output pole with its load. T_WAKE_NS is the wake time that
the fit measures on the transistors at the same corner. It writes them to
``quevix_mixer.params`` in the run folder. The values of the run above:

.. list-table::
   :header-rows: 1

   * - Corner
     - GAIN (1/V)
     - C3 (1/V^2)
     - POLE_HZ (MHz)
     - T_WAKE_NS
     - LO at the pins (V peak)
     - Pins over EMF, RF
   * - tt
     - 15.47
     - 9.75
     - 87.4
     - 1434
     - 0.102
     - 0.511
   * - ss_cold
     - 13.50
     - 15.32
     - 88.8
     - 1884
     - 0.106
     - 0.531
   * - ss_hot
     - 10.19
     - 8.97
     - 64.2
     - 1767
     - 0.106
     - 0.532
   * - ff_cold
     - 22.54
     - 12.57
     - 124.2
     - 1129
     - 0.098
     - 0.489
   * - ff_hot
     - 14.35
     - 8.08
     - 88.6
     - 1099
     - 0.098
     - 0.490

OFFSET is below 1 nV at every corner, because the sweeps have no mismatch.
A chip simulation that needs the offset sets it from the mismatch run
(26.4 mV at 3 sigma). GAIN holds for the nominal LO only, 400 mVpp behind
100 ohm (the LO at the pins in the table). A different LO level changes the
conversion as the gain-against-LO curve shows, which the model does not
follow. The pins-over-EMF ratio turns a source EMF into the pin voltage that
the model takes, so a testbench with a 100 ohm source drives rf_in with the
EMF times that ratio.

The known-answer testbench ``model/quevix_mixer_tb.sv`` (``make model-test``,
run in CI) checks the product of two DC inputs in both sign orders, the
third-order term, the limit, the offset, the pole's corner frequency, a zero
output while pd is high or unknown, zero until the wake time has passed, and
the rise through the pole after it. Planted patches in ``tests/cases/model``
(wrong sign, gain doubled, RF and LO swapped, offset missing, pole doubled,
limit missing, pd ignored, wake time missing) must each fail it.

Planted faults
--------------

CI applies each patch to a copy of the project, rebuilds, and requires that
its row fails at some corner, or, for the current rule and the IF buffer's
own extraction, that ``make rules`` or the extraction fails and prints the
slip. The schematic faults rebuild the layouts and their extraction.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``tests/faults/bias_startup_gate.patch``
     - start-up device gate on the wrong net
     - bias start-up, 30 us at ss_cold
   * - ``tests/faults/pair_d_uncrossed.patch``
     - LO pair D drawn with its drains uncrossed (schematic, layout and
       extraction rebuilt)
     - conversion gain, -32.1 to -36.7 dB at every corner
   * - ``tests/faults/termination_open.patch``
     - termination resistor's lower end on a wrong label, so both ports
       lose their 100 ohm
     - model IIP3, -10.11 dBm at ss_cold
   * - ``tests/faults/standby_pullup_uncut.patch``
     - the start-up's weak pull-up left on vss, so power-down does not cut it
     - standby current at tt, 1.74 uA
   * - ``tests/faults/layout_row2_drains.patch`` (in
       ``signoff/summing_stage.toml``)
     - drain landings of the lower pair row drawn to the tracks of the row
       above
     - LVS of the summing stage
   * - ``tests/faults/tail_return_thin.patch`` (in
       ``signoff/summing_stage.toml``)
     - the tail return to the vss pin drawn as one 0.21 um strap with one
       cut
     - the current rule of ``make rules``, 18.3 times the cut's limit
   * - ``tests/faults/termination_open.patch`` (in
       ``signoff/input_port.toml``)
     - the same open termination, with the input port's layout and
       extraction rebuilt
     - return loss, 0.43 to 0.56 dB at tt, ss_hot and ff_cold
   * - ``tests/faults/termination_stack_thin.patch`` (in
       ``signoff/input_port.toml``)
     - one head of the termination back on a stack of two cuts a level
     - the signal resistance of ``make rules``, 18.2 ohm against 1 ohm
   * - ``tests/faults/interstage_plates_swapped.patch`` (in
       ``signoff/interstage.toml``)
     - the Metal5 tabs of the sum pair's bottom plates drawn to each other's
       output track
     - LVS of the interstage
   * - ``tests/faults/pwell_floating.patch`` (in
       ``signoff/if_buffer.toml``)
     - the cuts that join each follower's p-well tie to its source left out,
       so both isolated p-wells float
     - the project's own extraction of the IF buffer

Verification
------------

``.ci/run`` builds the netlists, layouts and extracted cells from source and
runs ``signoff run`` on every configuration in ``signoff/``: the main rows
above, the crossings, the device margins and the six drawn blocks (DRC,
LVS and a block row each, with the IF buffer's LVS open as below). It also
runs the project's check of the kit's LU.b and wide-metal spacing rules, of
the strap currents against the kit's current-density limits and of the
resistance of every signal net against its limit on the six drawn layouts,
the model's testbench and the tests of the project's
measurement, fit and layout code. The longer sweeps
(``make levels``, ``make model-im3``, ``make ramp``, ``make offset-ss-cold``,
``make pd-toggle``, ``make gain-mismatch``, ``make lo-leakage``,
``make rc-stages``, ``make track-orders``) stay outside CI, with their
results recorded here and in the design notes.
Rows not met and findings still open are listed in ``signoff/pending``.
Besides the noise figure, three items stay open there. The sign-off
command's LVS cannot read the kit's isolbox in the IF buffer's schematic,
so the project's own extraction matches that block instead. The summing
stage's stage-1 gain at tt misses its 3.5 dB floor (3.25 dB), because the
signal paths sized for resistance load the stage-1 drains. The stage-1 gain
with wiring resistance extracted is below its capacitance-only figure by
more than the 0.1 dB that the drawn stages are held to.
