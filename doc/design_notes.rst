Design notes
============

These notes keep the operating point of the first cut, the changes made to
draw and extract the multiplier stages, and every design failure met on the
way, with its cause and fix. Each table says whether its figures come from
the schematic (``build/netlist`` cells with the estimated wire loads of
``netlist/quevix.spice``) or from the extracted core (the summing and
squaring stages from their layouts, capacitance only, fingers joined by
``layout/merge_fingers.py``). Runs named ``signoff sim`` are
``signoff sim signoff/quevix.toml BENCH --corner C``. Trial runs were made
in scratch copies of the project, with the sizes of the row edited in the
netlisted cells.

Operating point at tt (first cut)
---------------------------------

These rows belong to the first cut, before the changes described under
"Drain loads and the gain at tt". Taken from an ngspice ``.op`` and ``.ac`` of the whole top at tt (1.2 V,
27 C) with RF and LO sources at rest. The plan's estimates are beside them.
The quad rows were taken again with the 0.26 um quad; the other rows come
from the 0.13 um quad, which loads the stage-1 drains a little less.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Simulated
     - Plan
   * - Bias reference current (MREF)
     - 50.3 uA
     - 50 uA
   * - Stage-1 tail current, each
     - 454 uA
     - 500 uA
   * - R1, drop on R1
     - 0.93 kohm, 0.42 V
     - 0.6 kohm, 0.30 V
   * - gm1 at 227 uA, gds1
     - 3.11 mS, 0.22 mS
     - 3.7 mS
   * - A1 at DC, at 2.45 GHz
     - 1.99, 1.74
     - 2
   * - Stage-1 pole (A1 down 3 dB)
     - 4.47 GHz
     - 4.5 GHz
   * - Input port, pins to gates at 2.45 GHz
     - 0.94
     -
   * - Interstage coupling at 2.45 GHz
     - 0.96
     -
   * - Quad current, each device (6 um / 0.26 um)
     - 94 uA
     - 100 uA
   * - Vov2 (vgs less vth of the model), gm2
     - 0.157 V, 0.94 mS
     - 0.17 V
   * - dVR2, drop on each R2
     - 0.35 V
     - 0.30 V
   * - K2 R2 = dVR2 / (2 Vov2^2)
     - 7.1 per volt
     - 5.2 per volt
   * - Stage-1 tail margin (vds less vdsat)
     - 64 mV
     -
   * - Quad tail margin
     - 108 mV
     -
   * - Follower sink margin
     - 270 mV
     - 350 mV at ss_cold
   * - Follower vgs, vth
     - 0.40 V, 0.21 V
     -
   * - Supply current
     - 2.80 mA
     - 3.15 mA

K2 R2 from the square law overstates the real gain of the quad, because
the 0.13 um devices are far from square law at this overdrive.

Gain against sizes
------------------

The plan's first-cut sizes were tried first, with an ideal 50 uA bias and
ideal vb1 (0.77 V) and vb2 (0.87 V), in plain ngspice runs at tt. They gave
-3.5 dB, below the -3 dB floor.

.. list-table::
   :header-rows: 1

   * - Change from the plan's sizes
     - Gain at tt
   * - none (R1 of 4.6 um, quad 6 um, followers 20 um, R2 of 5.8 um)
     - -3.5 dB
   * - R1 lengthened to 6.9 um (900 ohm)
     - 0.1 dB
   * - and quad devices 10 um
     - 2.1 dB
   * - and followers 60 um, R2 lengthened to 7 um
     - 4.1 dB
   * - R1 of 8 um instead
     - 5.1 dB

The quad was then set by the offset and the overdrive rows, at the cost of
gain. The trial runs used the final bias and replicas (``signoff sim``
conversion at tt, headroom at ss_cold, offset with 30 samples at tt). In
those trials an editing script had dropped the explicit junction areas of
the quad and its replica, so the kit model computed them from ng. The kept
size was run again whole, with its areas, and the last row gives both.

.. list-table::
   :header-rows: 1

   * - Quad device
     - Gain at tt
     - Smallest overdrive at ss_cold
     - Offset, 3 sigma
   * - 6 um / 0.13 um
     - 1.2 dB
     - 9 mV
     - 40.6 mV (whole ``signoff run``)
   * - 12 um / 0.26 um
     - not run
     - -22.5 mV
     - not run
   * - 8 um / 0.26 um
     - 0.3 dB
     - 1.6 mV
     - not run
   * - 8 um / 0.39 um
     - -2.2 dB
     - not run
     - 16.9 mV (sigma 5.6 mV)
   * - 6 um / 0.26 um, trial
     - -1.1 dB
     - 20.7 mV
     - 23.3 mV (sigma 7.5 mV)
   * - 6 um / 0.26 um, kept (whole ``signoff run``)
     - -1.13 dB
     - 20.7 mV
     - 25.9 mV

Failures and fixes
------------------

Gain below the floor with the plan's sizes
   Cause: A1 came out near 1.4 at 2.45 GHz with the 600 ohm R1 (``.ac``
   run at those sizes), well below the plan's 2. Fix: R1 of 900 ohm, which
   still leaves stage 1 saturated at ss_hot, then 60 um followers and a
   1.8 kohm R2, which together added 2 dB in the table above.

Quad in weak inversion at the LO peak with 10 um devices
   With the quad at 10 um, the gain at tt was 3.2 dB (``signoff sim``
   conversion), but the smallest quad overdrive over an LO cycle was
   -16 mV at tt, -23 mV at ss_cold and -28 mV at ss_hot (``signoff sim``
   headroom). Cause: the wider devices lowered Vov2 below the LO part of
   sum and dif. Fix: the quad went back to 6 um devices. The smallest
   overdrive is then 27 mV at tt, 9 mV at ss_cold and 12 mV at ss_hot, and
   the gain at tt is 1.2 dB.

Offset over the limit with a 0.13 um quad
   The first whole ``signoff run`` gave an offset of -40.6 mV at 3 sigma
   (mean -1.2 mV, sigma 13.1 mV) against 40 mV. Cause: the kit's threshold
   mismatch is 3.9 mV over the square root of the gate area in um2, so the
   0.78 um2 quad devices had a sigma near 4.4 mV each, which the quad
   multiplies by about 2 dVR2 / Vov2. The plan had assumed 3 um2. Fix: the
   quad at 6 um / 0.26 um with its vb2 replica at the same length. This
   doubles the area and raises Vov2 from 0.12 V to 0.16 V, so the offset
   fell to about 26 mV at 3 sigma. The gain at tt fell by 2.3 dB, to
   -1.1 dB, and the smallest quad overdrive rose to 21 mV. A longer quad
   (0.39 um) halves the offset again but leaves the gain at tt only
   0.8 dB above the floor.

Start-up held the beta multiplier at 0.8 uA
   The first start-up had MS3 as large as MREF. The operating point came
   out with MREF at 0.77 uA: MS3 pulled su low while n1 was still near
   0.33 V, and MS1 stopped injecting before the loop reached its wanted
   state. Fix: MS3 of 1 um (one sixth of MREF), so that su only falls
   near the full current, and MS1 of 2 um.

The loop starts without its start-up at warm corners
   With the start-up gate on the wrong net, the zero-current start still
   leaves the zero state through leakage at tt (after about 1 us) and at
   ff_hot. It stays dead at ss_cold. The start-up bench therefore relies
   on the cold corner to show a missing start-up, which is one more
   reason that it runs at every corner.

A dead start voided the start-up run instead of failing it
   With the start-up gate on the wrong net, the measurement at first
   stopped with an error at ss_cold, because the bias current lay outside
   its window. A void run is no failed figure, so the planted fault went
   uncaught. Fix: a start that never reaches the window now gets the
   30 us record length as its settle time, a lower bound, and fails the
   20 us row. Garbled or missing records still void the run.

DSB noise figure far above the stretch row
   The noise bench of the first cut gave 35.9 dB at tt against the stretch
   row of 18 dB. With the peak run corrected and the sizes of this revision it
   gives 35.0 dB on the extracted core.
   The part of the noise that arrives in the RF band at sum and dif alone
   gave about 14.5 dB (12.9 dB now). Cause: the four 20 kohm resistors that bias the
   quad gates from vb2 add their thermal noise (about 18 nV per root hertz
   each) at the IF itself. The coupling capacitors do not filter it at
   2 MHz, and the quad passes it straight to its outputs with a gain near
   gm2 R2, where the RF signal arrives only through the square law. The
   0.26 um quad made this 1.9 dB worse, by lowering the conversion gain.
   Two attempts on the interstage cell follow under "Noise attempts". The
   kept one gives 30.6 dB, and the row stays listed.

Bias current over the corners
   The constant-gm bias gives 30 uA at ss_cold and 75 uA at ff_hot, from
   the 50 uA design value. Both lie inside the 0.5 to 2 window that every
   bench checks, but ss_cold is only 20 % above its lower edge.

Partition of the multiplier
---------------------------

The coupling capacitors and the quad-gate resistors moved out of
``summing_stage`` into a leaf cell of their own, ``interstage``, which stays
a schematic. The summing stage now holds the eight pair devices, the four
tails and the four R1, and the squaring stage the quad, its tail and the two
R2. The wire loads of the top were regrouped at the same time, so that each
group holds only wiring inside its own cell, or routes that stay when the
cell beside it is drawn. The new nets s1_p, s1_n, d1_p and d1_n got 20 fF
each (10 fF of drain wiring inside the array and 10 fF of route to the MIM
top plates), and sum and dif got the Metal5 bottom plates of the coupling
capacitors. The two drawn groups have since left the top, and their wiring
comes from the extracted netlists.

Drain loads and the gain at tt
------------------------------

Each fF on a stage-1 drain costs about 0.08 dB, because the drain pole near
4 GHz sits on both the RF and the LO path. The table gives the conversion
gain at tt, ``signoff sim`` conversion, in scratch copies with the sizes
changed in the netlisted cells. Every row from the second on carries the
20 fF estimates on the drains. IS1 is the current of each stage-1 tail
(454 uA in the first cut), and R1 keeps its 0.42 V drop.

.. list-table::
   :header-rows: 1

   * - Change
     - Gain at tt (dB)
     - Supply (mA)
   * - landed first cut, no load on the drains
     - -1.13
     - 2.80
   * - partition, 20 fF on each drain, gate routes
     - -3.03
     - 2.80
   * - stage-1 devices as ng=12 (two slots of six fingers)
     - -3.08
     - 2.80
   * - IS1 times 1.25, 36 um devices
     - -2.32
     - 3.25
   * - IS1 times 1.4, 30 um devices
     - -2.26
     - 3.49
   * - IS1 times 1.4, 36 um devices
     - -2.07
     - 3.51
   * - IS1 times 1.4, 42 um devices
     - -1.99
     - 3.54
   * - IS1 times 1.4, 54 um devices
     - -2.04
     - 3.57
   * - IS1 times 1.6, 42 um devices
     - -1.73
     - 3.88
   * - IS1 times 1.4 and 42 um, input capacitors 50 um (3.75 pF)
     - -1.38
     - 3.54
   * - IS1 times 1.4 and 42 um, interstage capacitors 25 um (0.94 pF)
     - -1.59
     - 3.54
   * - IS1 times 1.4 and 42 um, quad devices 7 um
     - -1.15
     - 3.54
   * - all three of the above
     - -0.13
     - 3.54
   * - and every nbias mirror at l=0.26 um, for the crossings
     - -0.78
     - 3.40
   * - and, instead, followers 150 um and vb1 replica resistor 42 um
     - +0.28
     - 3.59
   * - and every nbias mirror 1.5 times wider as well
     - -0.50
     - 3.35
   * - kept, with the MIM bottom plates on the pins and the quad gates
     - +0.11
     - 3.59

More current helps only while the devices grow with it, because the drain
capacitance is mostly wiring and the quad's gate. Wider devices at the same
current pay for their junctions. The input and interstage capacitors were
the cheapest gain, since they lose less signal to the gate loads behind
them. The input capacitors now put their Metal5 bottom plate on the pin,
where about 20 fF to substrate is harmless, and not on the stage-1 gate.

The kept sizes are: stage-1 devices 42 um / 0.13 um with ng=12, tails
84 um / 0.5 um (14:1 off nbias, about 640 uA each), R1 2 um by 4.9 um, quad
7 um / 0.26 um, followers 150 um / 2 um, and the vb1 replica resistor
42 um long. R2 later moved to silicided poly (see "Gain spread at the
crossings"). The supply current at tt is 3.59 mA.

The quad at 7 um was checked for offset (30 samples at tt, sigma 8.6 mV,
``signoff sim`` offset in a scratch copy) and for its smallest overdrive at
the LO peak (7.6 mV at ss_cold and 6.0 mV at ss, 1.32 V, -40 C with high-R
passives, ``signoff/margins.toml``).

Crossings of the ranges
-----------------------

The five locked corners pair slow devices with high-resistance passives and
fast with low. The crossings below pair them the other way, or put fast or
typical devices at 1.08 V and 85 C. The landed figures are schematic runs
of the first cut. The figures of this revision come from
``signoff/crossings.toml`` (extracted core) and ``signoff/margins.toml``
(schematic margins), both run by CI, and are given in the results section.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Landed gain (dB)
     - Landed sink margin (mV)
     - Landed tail margin (mV)
   * - ss_hot_lowr: ss, 1.08 V, 85 C, low-R passives
     - -7.79
     - 187
     - -3.4
   * - ff_hot_low: ff, 1.08 V, 85 C, low-R passives
     - -5.74
     - 111
     - 25
   * - tt_hot_low: tt, 1.08 V, 85 C
     - -5.61
     - 158
     - 19
   * - ff_cold_highr: ff, 1.32 V, -40 C, high-R passives
     - +5.09
     - 378
     - 126
   * - ss_cold_high: ss, 1.32 V, -40 C, high-R passives
     - +2.70
     - 433
     - 91

Two rows failed there. The follower sinks lost their margin at ff_hot_low,
and the stage-1 tails left saturation at ss_hot_lowr. Lower-vdsat mirrors
were tried first, as every nbias mirror at l=0.26 um and as every mirror
1.5 times wider, and both cost 0.6 to 1.2 dB of gain at tt (table above),
because the shorter mirrors lose current to their lower output resistance
and the wider tails load the pairs' sources. The fix kept was cheaper. The
followers went from 60 um to 150 um, which cuts their overdrive and lifts
each sink's drain by about 90 mV. The vb1 replica resistor went from 38 um
to 42 um, which lifts the stage-1 tail voltage by about 25 mV and leaves vb1
at least 317 mV below vdd.

Gain spread at the crossings
----------------------------

K2 R2 goes with mobility times the sheet resistance of the load, because
the bias holds gm1 R1 but not the quad. Mobility falls about 1.9 times from
-40 C to 85 C, and rppd moves about 10 % each way with its own process
corner. Fast devices with high-R passives at -40 C therefore meet slow
devices with low-R passives at 85 C at a span of 12.3 dB (extracted core
with rppd loads, ``signoff sim signoff/crossings.toml conversion``), against
11 dB. A load whose resistance rises with temperature cancels the mobility
term, and the kit's silicided poly (rsil) rises by 3100 ppm/K against
170 ppm/K for rppd. The attempts below are ``signoff sim --schematic`` runs
at the two extreme crossings and at tt, without the wiring of the drawn
cells.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_cold_highr (dB)
     - ss_hot_lowr (dB)
     - Span (dB)
     - tt (dB)
   * - rppd loads, as landed
     - 6.68
     - -5.66
     - 12.34
     - 0.72
   * - 1: R2 with 30 % of its resistance in rsil
     - 6.35
     - -5.43
     - 11.78
     - 0.71
   * - 2: R1 with 20 % of its resistance in rsil
     - 6.09
     - -5.80
     - 11.89
     - 0.37
   * - 3: both, R2 with 60 % in rsil
     - 5.37
     - -5.40
     - 10.76
     - 0.33
   * - 4: R2 with 90 % in rsil
     - 5.16
     - -5.37
     - 10.53
     - 0.32
   * - kept: R2 wholly rsil, 0.5 um by 136 um
     - 4.89
     - -5.44
     - 10.32
     - 0.19

Silicided poly in R1 costs gain at every corner, because its capacitance
sits on the stage-1 drains. In R2 it sits on the IF outputs, where it does
no harm. The kept R2 is drawn as three series segments of 45.3 um, which
the schematic shows as three devices each. On the extracted core the span
over the crossings is 10.4 dB (5.30 dB at ff_cold_highr, -5.05 dB at
ss_hot_lowr, ``signoff run signoff/crossings.toml``), and over the locked
corners 6.8 dB. The cost is a larger R2 drop at 85 C, which leaves the
sinks 157 mV at ff_hot_low against the project's 150 mV, the smallest
sink margin anywhere.

Extraction
----------

Magic extracts one transistor per finger. The kit's model divides the outer
fringe capacitance by ng, so a finger simulated alone carries the fringe of
a whole device, 0.64 fF more gate-drain overlap for each 3.5 um finger of a
stage-1 device. A single-device ngspice check of one 42 um device against
its twelve fingers gave the same drain current and gm, and a gate-drain
overlap of 12.5 fF against 20.2 fF. With fingers as extracted, the stage-1
gain at tt read 3.91 dB against 4.39 dB (``stage1`` bench), the conversion
gain at tt read -0.65 dB against +0.52 dB (rppd loads), and one conversion
run took 9.6 minutes against 1.8. ``layout/merge_fingers.py`` therefore
joins the fingers of each device into one transistor with ng fingers, as
the schematic and the kit's model have them, sums their junctions and keeps
every extracted capacitor, and every configuration simulates that netlist.

Each joined transistor takes the name of the schematic device with the same
model, length, gate, bulk and other two nets (``build/netlist/CELL.spice``),
and its drain, so benches probe the extracted core as they probe the
schematic (``@n.xdut.xsum.xmta.nsg13_lv_nmos[ids]`` in the ``stage1``
bench). The script stops when two schematic devices have the same terminals,
or when a transistor on either side has no partner. Resistors keep Magic's
names.

The extracted wiring on the stage-1 drains is 16.4 to 17.2 fF a net, against
the 10 fF that the top had estimated inside the cell, and 12 to 16 fF on the
gate nets against 15 fF. Half of each drain's wiring couples to the tail
nets of the pairs, which sit near ground for the differential signal.

Noise measurement
-----------------

The peak run of the noise bench now freezes the LO at the quad gates as well
as at the stage-1 gates, by DC currents into the quad-gate bias resistors,
each stage at its own LO peak. On the first cut this moved the DSB noise
figure from 35.85 dB to 36.01 dB (``signoff sim`` noise at tt on the landed
revision), and the IF noise at 1.9 MHz from 50.82 nV per root hertz at both
points to 50.82 and 52.69 nV per root hertz.

Slow supply ramp
----------------

``make ramp`` ramps the supply over 1 ms (``bench/startup_slow.sp``) at tt,
ss_cold and ss_hot, on the extracted core. The bias current follows the
supply and stays above 90 % of its final value from 930 us at tt, 947 us at
ss_cold and 940 us at ss_hot, before the ramp ends, so the settle time after
the ramp is zero at all three.

Offset and bias at ss_cold
--------------------------

``make offset-ss-cold`` runs the 30 fixed-seed offset samples at ss_cold on
the extracted core. One sample (18) was voided, because its bias reference
current of 24.3 uA lies below the 25 uA edge of the window that every bench
applies. The other 29 give a mean of 1.4 mV and a sigma of 4.7 mV, so
about 15.4 mV at 3 sigma against 40 mV. The bias current over the 30
samples has a mean of 31.0 uA and a sigma of 3.6 uA (11.7 %).

With the bridged quad-gate bias (commit e0e603e) the same run voids three
samples (8, 17 and 19, at 21.5, 22.5 and 24.6 uA). The mismatch draws
follow the instance names and their order in the netlist, so the new
interstage resistors give every device new draws, the bias devices too.
The other 27 give a mean of -1.9 mV and a sigma of 3.8 mV, so -13.5 to
9.6 mV at 3 sigma. The bias current has a mean of 29.8 uA and a sigma of
3.6 uA (12.2 %), computed here from each sample's record
(``make offset-ss-cold``, 40 s on eight cores).

Bias current below its window at ss_cold with mismatch
   Cause: the beta multiplier sets its current through a 46 mV drop on Rb
   at ss_cold, and the threshold mismatch of MREF (6 um / 0.13 um) and MK
   (24 um / 0.13 um) is about 5 mV, which moves the current by twice its
   share of that drop. Tried: MREF and MK at 12 um / 0.26 um and
   48 um / 0.26 um, which halves their threshold mismatch. The nominal
   current at ss_cold fell to 18 uA, below the window, so both the
   conversion and the start-up runs there were refused (scratch-copy
   ``signoff sim`` conversion and startup), and the change was not kept.
   The 18 uA came from the start-up circuit and not from the pair (see
   "Bias over mismatch" below).

Bias over mismatch
------------------

The reference pair is now MREF 10 um / 0.35 um (ng=2) and MK 80 um /
0.35 um (ng=16), so K = 8, with Rb made of 2 um x 5.2 um of rppd in series
with 0.5 um x 90 um of rsil (about 0.7 and 1.2 kohm, 1.94 kohm at tt). MS3
of the start-up circuit follows MREF to 1.67 um / 0.35 um. The pair has 4.5
and 9 times its former gate area. At ss_cold the loop drops 67 mV on Rb
(46 mV before), and MREF runs at 63 mV above its threshold, in moderate
inversion as before. The kept sizes give 49.9 uA at tt and 35.3 uA at
ss_cold, with 3.96 % one sigma over 30 samples there.

The bias bench (``bench/bias.sp``) runs the bias cell alone from the
zero-current state for 5 us, with the capacitance that the top hangs on
nbias (1.84 pF), vb1 (15.3 pF) and vb2 (3.9 pF), and takes the mean
reference current over the last 1 us. Two rows at ss_cold judge it with
30 samples: every sample inside 25 to 100 uA, and sigma over mean at most
6 %. Its post script applies no window of its own, so that a sample outside
the window fails the row and is not voided.

Start-up latch at ss_cold
   With the old MS3, pairs from 0.26 to 1 um long left some runs at
   ss_cold near 60 % of their current. Cause: MS3 (1 um / 0.13 um) sees
   MREF's gate-source voltage, which is lower for a longer MREF, and at
   -40 C it stays below MS3's threshold. su then stays high, n1 sits above pg, and MS1 conducts
   backwards from n1 to pg, taking about 2.5 uA from MREF and giving it to
   MK. The trial at 12 um / 0.26 um above gave 19.6 uA at ss_cold this way,
   and 28.7 uA with MS3 at 2 um / 0.26 um. With MREF at 4 um / 1 um and the
   old MS3, 6 of 30 samples latched near 16 uA. Fix: MS3 at MREF's length
   and one sixth of its width, so that it runs at MREF's current density and
   su falls at every corner.

The trials below are bias-bench runs on the schematic in a scratch
worktree, each with Rb set for about 50 uA at tt and MS3 at MREF's length.
The sink margin at ss_hot comes from ``signoff sim`` headroom, and the
crossing ff_hot_low (ff, 1.08 V, 85 C, low-resistance passives) from the
bias bench in a copy of ``signoff/margins.toml``.

.. list-table::
   :header-rows: 1

   * - MREF, K, Rb
     - Current at ss_cold / ss_hot / ff_hot_low (uA)
     - Sigma over mean at ss_cold
     - Result
   * - 6 um / 0.13 um, K = 4, rppd 2 x 10 um (landed)
     - 30.4 / 37.3 / 58.8
     - 11.6 %, 2 samples below 25 uA
     - window and spread missed
   * - 4 um / 1 um, K = 4, rppd 2 x 19.2 um
     - 30.2 / 46.5 / not run
     - 4.8 %
     - MK below its saturation voltage by 42 mV at ss_hot
   * - the same, MP1 and MP2 at 16 um / 2 um (trial only)
     - 30.8 / 48.4 / not run
     - 3.0 %
     - the pMOS mirror's share is about 3.7 %
   * - 8 um / 1 um, K = 4, rppd 2 x 15 um
     - 30.3 / 47.8 / not run
     - 4.4 %
     - 
   * - 8 um / 1 um, K = 8, rppd 2 x 20.3 um
     - 31.1 / 48.8 / not run
     - 3.6 %
     - 
   * - 8 um / 0.8 um, K = 8, rppd 2 x 19 um
     - 31.1 / 48.2 / 67.4
     - 3.6 %
     - gain spread 2.6 dB; a 10 um / 0.39 um pair at 45.9 uA left 134 mV
       of sink margin at ss_hot
   * - 12 um / 0.26 um, K = 8, rppd 2 x 13.5 um
     - 30.9 / 43.8 / 63.2
     - 4.5 %
     - sink margin at ss_hot about 160 mV (8 um / 0.26 um)
   * - 10 um / 0.35 um, K = 8, rppd 2 x 14.6 um
     - 31.2 / 45.4 / 64.6
     - 4.1 %
     - 
   * - 10 um / 0.35 um, K = 8, rppd 2 x 7.2 um and rsil 0.5 x 70 um
     - 34.5 / 40.7 / 60.5
     - 4.0 %
     - sink margin 196 mV at ss_hot, 147 mV at ff_hot_low
   * - 10 um / 0.35 um, K = 8, rppd 2 x 5.2 um and rsil 0.5 x 90 um (kept)
     - 35.3 / 39.4 / 59.2
     - 4.0 %
     - sink margin 160 mV at ff_hot_low

With K = 4 the pMOS mirror's own mismatch reaches the current one to one,
and it alone is about 3.7 %, so K = 4 cannot reach 4 % with MP1 and MP2 as
they are. K = 8 passes about half of it. A long pair in strong inversion
makes the loop a true constant-gm reference, whose current rises about
1.55 times from ss_cold to ss_hot (1.23 times with the 0.13 um pair, whose
short-channel effects flattened it). The follower sinks lose about 11 mV of
margin for each uA at ss_hot, and about 6 mV for each uA at the crossing
ff_hot_low. The pair was therefore kept at 0.35 um, and about two thirds of
Rb in rsil take back most of the rest of the rise with their +3100 ppm/K.
The current also moves less with the supply. At ss_hot it goes from 39.4 to
46.4 uA between 1.08 and 1.32 V (37.3 to 50.1 uA with the 0.13 um pair).

The kept sizes were run on the extracted core with ``signoff sim`` at the
five corners (conversion, headroom, startup, wake, standby), offset with 30
samples at tt, the bias rows with 30 samples at ss_cold, ``signoff sim
signoff/crossings.toml conversion headroom``, ``signoff sim
signoff/margins.toml margins`` and ``make gain-mismatch``. The landed
figures of the conversion gain at tt and ss_hot, the bias current and the
mismatch runs were taken again at commit 9b65464. The others come from
"Results over the corners".

.. list-table::
   :header-rows: 1

   * - Figure, landed / kept
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Bias reference current (uA)
     - 50.3 / 49.9
     - 30.4 / 35.3
     - 37.3 / 39.4
     - 64.4 / 63.1
     - 74.8 / 68.0
   * - Conversion gain (dB)
     - -0.44 / -0.59
     - -2.96 / -1.26
     - -4.19 / -3.80
     - 2.54 / 2.27
     - -2.30 / -1.82
   * - Supply current (mA)
     - 3.59 / 3.53
     - 2.00 / 2.30
     - 2.57 / 2.68
     - 4.73 / 4.59
     - 5.58 / 5.03
   * - Sink margin (mV)
     - 340 / 348
     - 410 / 372
     - 232 / 212
     - 507 / 520
     - 224 / 294
   * - vdd less vb1 (mV)
     - 398 / 403
     - 317 / 287
     - 330 / 320
     - 474 / 484
     - 474 / 514
   * - Start-up settle time (us)
     - 9.30 / 8.80
     - 9.47 / 9.04
     - 9.40 / 8.93
     - 9.15 / 8.65
     - 9.12 / 8.57
   * - Wake time (us)
     - not run / 1.42
     - not run / 1.87
     - not run / 1.75
     - not run / 1.11
     - not run / 1.08
   * - Standby current (uA)
     - not run / 0.059
     - not run / 0.0001
     - not run / 0.138
     - not run / 0.009
     - not run / 2.75

The gain spread over the corners falls from 6.7 to 6.1 dB, and over the
crossings from 10.7 to 8.5 dB (-5.13 dB at ss_hot_lowr, 3.33 dB at
ff_cold_highr). The smallest sink margin of the crossings is 160 mV at
ff_hot_low (157 mV before). The gain at tt is 0.15 dB lower. About 0.1 dB
of that is the pMOS mirror: n1 now sits at 0.38 V instead of 0.52 V, so
MP1 has more drain-source voltage than MP3, and the nbias diode carries
0.3 % less than MREF where it carried 0.7 % more. The rest is the tt current
of 49.9 uA, which was left below 50 uA to keep the margin at ff_hot_low.

The output offset at tt is -18.3 to 13.6 mV at 3 sigma (sigma 5.3 mV). The
device margins of ``signoff/margins.toml`` keep 19.2 mV on the tails
(ss_hot_lowr, 13.6 mV before), 83.8 mV on the pairs (ff_hot_low) and
13.8 mV of quad overdrive (ss_cold_high).

``make gain-mismatch`` gives the conversion gain and the bias current of
30 mismatch samples of the whole top. Before the resize, three samples at
ss_cold (8, 17 and 19, at 21.5, 22.5 and 24.6 uA) were voided by the bias
window, and the gain figures at ss_cold are those of the other 27. Read
from their records with the window set aside, the three gave -7.40, -6.99
and -5.66 dB.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples
     - Landed, min to max
     - Landed, mean and sigma
     - Kept, min to max
     - Kept, mean and sigma
   * - Gain at ss_cold (dB)
     - -5.31 to -0.33 (27)
     - -2.87, 1.17 (27)
     - -2.56 to -0.03
     - -1.23, 0.62
   * - Bias current at ss_cold (uA)
     - 21.5 to 37.8
     - 29.8, 3.64 (12.2 %)
     - 32.4 to 37.7
     - 35.2, 1.50 (4.3 %)
   * - Gain at ss_hot (dB)
     - -6.56 to -2.98
     - -4.33, 0.84
     - -4.38 to -3.19
     - -3.76, 0.29
   * - Bias current at ss_hot (uA)
     - 29.5 to 43.3
     - 36.7, 3.11 (8.5 %)
     - 37.3 to 41.1
     - 39.3, 1.12 (2.9 %)

Noise attempts
--------------

A ``.noise`` run at the zero crossing of the landed revision, with the
contribution of every device printed, gave 54.3 nV per root hertz at the IF
at 2 MHz (scratch copy of ``bench/noise.sp``, ``noise ... 1`` with
``print all``). Its contributors, in noise power:

.. list-table::
   :header-rows: 1

   * - Devices
     - At the IF
     - Share
   * - the four quad-gate bias resistors
     - 24.2 nV each
     - 79.8 %
   * - the four quad devices (flicker 9.9 nV, channel 4.6 nV, gate 2.3 nV each)
     - 11.2 nV each
     - 16.9 %
   * - the four stage-1 tails
     - 2.9 nV each
     - 1.2 %
   * - R2, six rsil segments
     - 2.4 nV each
     - 1.2 %
   * - IF buffer
     - 4.9 nV in all
     - 0.8 %

With the interstage and stage 1 noiseless at the same gain, about 24 nV
would remain at the IF, which sets a floor near 27.8 dB on the DSB figure.
The 18 dB stretch row therefore needs less quad flicker noise and more gain
ahead of the quad, outside the interstage cell. With a common quad tail
the IF takes gm2 (v_dif_p + v_dif_n - v_sum_p - v_sum_n) of slow gate
noise, so noise that is common to a sum gate and a dif gate cancels.

Each attempt below was run with ``signoff sim signoff/quevix.toml`` (noise
and conversion at tt, conversion at the other corners, headroom at ss_cold,
offset with 30 samples at tt), on the extracted core.

.. list-table::
   :header-rows: 1

   * - Interstage gate bias
     - DSB NF (dB)
     - Gain tt / ss_hot (dB)
     - Offset 3 sigma (mV)
     - Kept
   * - four rppd 0.5 um x 38 um from vb2, one a gate (landed)
     - 35.02
     - 0.57 / -3.19
     - 19.4
     - 
   * - 1: two shared rppd 38 um from vb2, each feeding a sum gate and the dif
       gate with the same LO through 2.2 kohm
     - 30.43, see below
     - -0.33 / -4.07
     - 24.6
     - no
   * - 2: each sum gate bridged to both dif gates through two 4.2 kohm rppd,
       each bridge's midpoint tapped to vb2 with 19.4 kohm
     - 30.59
     - -0.44 / -4.19
     - 18.3
     - yes

The noise bench voided attempt 1. It finds the currents that freeze the LO
at the quad gates from one 1 uA pattern, which holds only when the sum and
dif sides have separate DC networks of equal resistance, and the frozen
peak landed at 3.0 V. A two-by-two calibration in a scratch copy gave
30.43 dB. Attempt 2 keeps one tap on every bridge so that the bench's
assumption holds, and its frozen levels match the LO peaks. The offset
changes follow the mismatch draws, which depend on instance names: the
landed network with attempt 2's names gives 18.2 mV. Attempt 2 costs 1.0 dB
of gain at tt and 0.3 dB of crossing spread (10.67 dB against the
project's 11 dB), and raises the smallest quad overdrive at ss_cold from
7.6 to 13.4 mV. Estimates in a scratch model of the bench put smaller star
resistors at 31.4 dB, gate capacitors with bridge resistors near 31.0 dB,
larger coupling capacitors with rhigh resistors at 33 to 34 dB and a
low-pass at the gates at 32.6 dB or worse, none better than attempt 2.

The third attempt went to the quad's own flicker noise, with a larger gate
area at the same W/L and the vb2 replica M2R scaled with it. The estimates
below edit the quad and M2R in the netlisted cells of the extracted core
and run the noise bench's deck at tt directly in ngspice. The gain column
is the change of the bench's conversion gain from the EMF.

.. list-table::
   :header-rows: 1

   * - Quad device
     - Gate area
     - DSB NF (dB)
     - Gain change (dB)
   * - 7 um / 0.26 um (landed)
     - 1
     - 30.59
     - 0
   * - 8.75 um / 0.325 um
     - 1.56
     - 30.05
     - +0.18
   * - 10.5 um / 0.39 um
     - 2.25
     - 29.88
     - +0.07
   * - 12 um / 0.45 um
     - 2.97
     - 30.01
     - -0.35
   * - 14 um / 0.52 um
     - 4
     - 30.30
     - -0.80
   * - 14 um / 0.52 um, coupling capacitors 35 um
     - 4
     - 30.24
     - -0.71
   * - 10.5 um / 0.39 um, coupling capacitors 30 um
     - 2.25
     - 29.83
     - +0.13

Flicker power falls with the gate area, and the longer channel raises gm2
by 6 % at the same current, which covers the added gate capacitance up to
about twice the area. The 14 um quad adds 33 fF to each quad gate, so its
gain loss outweighs its lower noise. Larger coupling capacitors gave less
than 0.1 dB and were left at 25 um.

The 10.5 um / 0.39 um quad (M2R 2.25 um / 0.39 um) was run whole with
``signoff sim`` on the extracted core at commit 103712a, in a scratch copy,
except the margins, which come from the schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed
     - Attempt 3
   * - DSB NF at tt (dB)
     - 30.59
     - 29.91
   * - Gain at tt, ss_cold, ss_hot, ff_cold, ff_hot (dB)
     - -0.44, -2.96, -4.19, 2.54, -2.30
     - -0.40, -2.55, -4.51, 3.04, -2.00
   * - Spread over the corners (dB)
     - 6.73
     - 7.55
   * - Supply at tt (mA)
     - 3.59
     - 3.59
   * - Sink margin at ss_cold (mV)
     - 410
     - 409
   * - Offset, 3 sigma of 30 samples at tt (mV)
     - 18.3
     - 15.8
   * - Smallest quad overdrive at ss_cold (mV)
     - 13.4
     - 9.3
   * - Gain at ff_cold_highr and ss_hot_lowr (dB)
     - 4.40, -6.27
     - 4.83, -6.51
   * - Spread over the crossings (dB)
     - 10.67
     - 11.33

Every locked row holds, and the drawn squaring stage passes its own
configuration (quad slope 11.54 per volt at tt). The attempt was not kept,
because the spread over the crossings exceeds the project's 11 dB. The
longer quad is less velocity-saturated, so its gain follows mobility more
closely and rises most at ff_cold_highr. The 8.75 um / 0.325 um quad also
reaches 11.06 dB there (4.79 and -6.27 dB). At the zero crossing the IF
noise falls from 28.7 to 26.5 nV per root hertz. Each quad device gives
9.2 nV (flicker 7.5 nV, channel 4.7 nV), and the eight bridge resistors
6.2 nV each, because the larger gm2 lifts them too.

Three attempts and the analysis below put the row out of reach for this
architecture at a 2 MHz IF. At the present conversion gain from the EMF
(-6.2 dB), 18 dB leaves 5.8 nV per root hertz for the whole IF noise. The
RF-band noise (13.1 dB) and the thermal noise of R2 (5.8 nV) already reach
18.0 dB, and the channel noise of the four quad devices (9.2 nV) alone would
give 21 dB. A quad gate reaches the IF with a gain of 1.4 at 2 MHz (gm2 R2
and the follower), while the RF reaches it only through the square law, 0.49
from the EMF. The quad's flicker corner lies near 9 MHz (5 MHz with the
0.39 um quad), and larger gates load the stage-1 drains at about 0.08 dB per fF.
The row would need 13 to 14 dB more gain ahead of the quad at the same
noise, and A1 is held by the 4 mA supply row and the drain pole, the LO at
the quad gates by the weak-inversion margin at ss_cold.

Real-number model and its fit
-----------------------------

The model (``model/quevix_mixer.sv``) is a multiplier of the RF and LO pin
voltages with a third-order term of the RF, an offset and one output pole:
if = GAIN rf lo (1 - C3 rf^2) + OFFSET, followed by the pole. The fit
(``model/fit.py``, the ``model`` command bench) takes every parameter from
block sweeps at the corner under test:

- stage-1 DC transfer of the RF and LO pairs, gates driven about vb1
  (``bench/fit_stage1.sp``), which gives the RF pair's cubic and the LO
  part of sum and dif over the whole LO swing;
- DC transfer of the quad with the followers and the 10 kohm load, over a
  grid of RF part and LO part at the quad gates (``bench/fit_quad.sp``);
  the odd part in the RF gives the conversion and its third-order term at
  each LO level;
- small-signal paths of the whole mixer at 2.45 and 2.448 GHz, pins over
  EMF, stage-1 gates over pins, quad gates over stage-1 gates, and the
  output pole with a frozen LO at the quad gates (``bench/fit_ac.sp``).

GAIN is the LO fundamental of the quad's conversion, taken over the LO that
actually reaches the quad gates (the stage-1 LO fundamental scaled by the
stage-1 pole's loss), times the RF path to the quad gates, over the LO at
the pins. LO compression in stage 1 and in the quad is therefore part of
GAIN, as review row 5 asks. C3 adds the RF pair's cubic and the quad's
third-order term referred to the pins. The bench then runs the model in
Icarus (conversion at 2.45 and 2.448 GHz, and a 5 us two-tone record at
-25 and -19 dBm per tone) and one transistor conversion run.

First runs, ``signoff sim signoff/quevix.toml model`` at each corner, on the
extracted core before the noise change below:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Model IIP3 (dBm)
     - -2.71
     - -5.17
     - -2.59
     - -3.50
     - -3.65
   * - Model gain less transistor gain, magnitude (dB)
     - 0.09
     - 0.15
     - 0.12
     - 0.09
     - 0.10

At tt the model gives 0.48 dB against 0.57 dB from the transistors, and its
IIP3 of -2.71 dBm sits 0.8 dB below the transistor two-tone figure
(-1.90 dBm).

Failures and fixes of the model work:

Single-point AC records
   ``ac lin 2`` between two close frequencies wrote one row, which the
   record reader refuses. Fix: three points, the first at the wanted
   frequency.

Cubic folding back above -10 dBm
   The model's two-tone output at -10 dBm per tone fell below that at
   -15 dBm at ss_cold (``make model-im3``), because x (1 - C3 x^2) falls
   again past its peak. Fix: the RF is held at the peak, 1 / sqrt(3 C3),
   so the output saturates. The known-answer testbench checks the limit,
   and a planted patch without it fails there.

Parameters dropped without an error
   ``iverilog -P`` keeps a parameter's default when it cannot read the
   value and still exits with 0, and ``vvp`` exits with 0 after a run-time
   SORRY. Fix: the fit treats any compiler output as a failure and
   compares every parameter that the record testbench prints with the one
   it set. The make target checks the testbench's summary line.

Model-moving fault
   The first candidate, the RF tails drawn at 8.4 um instead of 84 um with
   the same 28 fingers, drew 0.3 um fingers that kept Magic's extraction
   running for over 17 minutes, so it could not serve CI. The RF tails at
   the sinks' size (24 um, 8 fingers) moved the model IIP3 only from -2.6
   to -4.8 dBm at tt and -7.8 dBm at ss_cold, and the quad tail at a
   quarter width to -6.0 dBm and -8.4 dBm (schematic, block sweeps
   only), which no row catches. The kept fault leaves the termination
   resistor's lower end on a wrong label. Both ports then lose their
   termination, the pins see nearly twice the voltage, and the model IIP3
   fell to -11.3 dBm at ss_cold and -11.9 dBm at ff_hot (-9.1 dBm at tt,
   before the noise change), while the conversion gain at the pins rose by
   about 3.6 dB. No other row catches it. In the main run at commit
   1a1b9dc the fault is caught at three corners, at worst -11.2 dBm at
   ff_hot.

Level sweeps
------------

``make levels`` and ``make model-im3``, on the extracted core at tt,
ss_cold and ss_hot, wrote ``doc/data/gain_vs_lo.csv``,
``doc/data/compression.csv`` and ``doc/data/model_im3.csv``. The first runs
at commit 1a1b9dc gave the figures below, and no level was voided.

- Gain against LO level rises from -11.9 dB at 100 mVpp to 3.95 dB at
  800 mVpp at tt (-14.0 to 0.32 dB at ss_cold, -15.6 to 0.07 dB at ss_hot),
  and is still rising at 800 mVpp.
- The input 1 dB compression point is -11.2 dBm at tt, -13.7 dBm at ss_cold
  and -11.3 dBm at ss_hot.

Both were run again with the re-sized bias (``make levels`` at commit
d89836d, ``make model-im3`` at e82eea6, the circuit of dbfd187), and the
tables in ``doc/data`` now hold those runs. No level was voided, and the
gain at the nominal point matches the main run at every corner.

- Gain against LO level rises from -12.0 dB at 100 mVpp to 3.79 dB at
  800 mVpp at tt (-12.3 to 2.14 dB at ss_cold, -15.3 to 0.50 dB at ss_hot).
- The input 1 dB compression point is -11.2 dBm at tt, -13.7 dBm at ss_cold
  and -11.2 dBm at ss_hot.
- The model's products rise at 3 dB per dB up to -20 dBm per tone, and the
  model saturates above about -10 dBm per tone.

Both were run again with every block drawn (``make levels`` and ``make
model-im3`` at commit 10c1784), and the tables in ``doc/data`` now hold those
runs. No level was voided, and the gain at the nominal point matches the CI
run of that commit at every corner (-0.891, -1.522 and -4.035 dB).

- Gain against LO level rises from -12.3 dB at 100 mVpp to 3.50 dB at
  800 mVpp at tt (-12.6 to 1.91 dB at ss_cold, -15.5 to 0.25 dB at ss_hot).
- The input 1 dB compression point is -11.2 dBm at tt, -13.5 dBm at ss_cold
  and -11.2 dBm at ss_hot.

Both were run again with every signal path sized for resistance (``make
levels`` and ``make model-im3`` at commit 295c959, the geometry of commit
d3b34f1), and the tables in ``doc/data`` now hold those runs. No level was
voided, and the gain at the nominal point matches the CI run of d3b34f1 at
every corner (-2.016, -2.841 and -5.295 dB).

- Gain against LO level rises from -13.5 dB at 100 mVpp to 2.40 dB at
  800 mVpp at tt (-13.9 to 0.64 dB at ss_cold, -16.7 to -1.00 dB at ss_hot).
- The input 1 dB compression point is -11.0 dBm at tt, -13.3 dBm at ss_cold
  and -11.2 dBm at ss_hot.

Results over the corners
------------------------

From the whole ``signoff run signoff/quevix.toml`` at commit 1a1b9dc (SIGNOFF
PASS), on the extracted core: the summing and
squaring stages from their layouts, the input ports, interstage, bias and
IF buffer as schematics with the estimated wire loads of the top.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Conversion gain (dB)
     - -0.44
     - -2.96
     - -4.19
     - 2.54
     - -2.30
   * - Model IIP3 (dBm)
     - -2.40
     - -4.91
     - -2.36
     - -3.13
     - -3.11
   * - Model gain less transistor gain (dB)
     - 0.08
     - 0.14
     - 0.07
     - 0.08
     - 0.05
   * - Supply current (mA)
     - 3.59
     - 2.00
     - 2.57
     - 4.73
     - 5.58
   * - Bias reference current (uA)
     - 50.3
     - 30.4
     - 37.3
     - 64.4
     - 74.8
   * - Sink margin (mV)
     - 340
     - 410
     - 232
     - 507
     - 224
   * - vdd less vb1 (mV)
     - 398
     - 317
     - 330
     - 474
     - 474
   * - Start-up settle time (us)
     - 9.30
     - 9.47
     - 9.40
     - 9.15
     - 9.12

The gain spread over the locked corners is 6.7 dB. The output offset is
18.3 mV at 3 sigma of 30 samples at tt, the two-tone IIP3 at tt is
-1.64 dBm, and the DSB noise figure estimate at tt is 30.6 dB against the
18 dB stretch row. The supply current exceeds 4 mA at both fast corners.
The specification sets that limit at typical only, where it is 3.59 mA.

The crossings, from ``signoff run signoff/crossings.toml`` on the extracted
core, and the device margins below come from the ``.ci/run`` of commit
e0e603e on a fresh clone:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_lowr
     - ff_hot_low
     - tt_hot_low
     - ff_cold_highr
     - ss_cold_high
   * - Conversion gain (dB)
     - -6.27
     - -4.40
     - -4.00
     - 4.40
     - 1.65
   * - Sink margin (mV)
     - 241
     - 157
     - 189
     - 505
     - 541
   * - vdd less vb1 (mV)
     - 326
     - 346
     - 337
     - 490
     - 465

The device margins inside the multiplier cells, from ``signoff run
signoff/margins.toml`` on the schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest tail margin (mV)
     - Smallest pair margin (mV)
     - Smallest quad overdrive (mV)
   * - tt
     - 86.5
     - 258.9
     - 57.2
   * - ss_cold
     - 57.2
     - 443.3
     - 13.4
   * - ss_hot
     - 28.8
     - 286.7
     - 57.3
   * - ff_cold
     - 143.1
     - 252.4
     - 49.2
   * - ff_hot
     - 111.1
     - 72.1
     - 130.2
   * - ss_hot_lowr
     - 13.6
     - 300.6
     - 77.2
   * - ff_hot_low
     - 45.3
     - 81.2
     - 108.9
   * - tt_hot_low
     - 38.2
     - 177.9
     - 82.6
   * - ff_cold_highr
     - 151.7
     - 263.5
     - 24.5
   * - ss_cold_high
     - 113.0
     - 476.0
     - 13.7

The stage-1 tails keep 13.6 mV at ss_hot_lowr, the closest margin, and the
quad stays out of weak inversion at the LO peak by 13.4 mV at ss_cold. The
gain over the crossings spans 10.67 dB (4.40 dB at ff_cold_highr, -6.27 dB
at ss_hot_lowr) against the project's 11 dB.

Power-down mode
---------------

The input ``pd`` (high is off) acts only inside the bias cell. One inverter
of sg13_lv devices (MI1, MI2) gives pd_b. While pd is high, MU1 pulls the
mirror's gate line pg to vdd, and MD1 to MD4 pull n1, nbias, vb1 and vb2 to
vss, so every tail, sink and replica carries no current. The start-up is
held off by MD5 on su, and its weak pull-up MS2 now has its gate on pd, so
that it is cut off too. Every bench ties pd to vss. The switches sit on bias
nodes only and add no capacitance to the signal path.

The conversion gain at tt moved from -0.43971 dB to -0.43972 dB
(``signoff sim`` conversion at tt, extracted core, before and after the
change at commit 9b65464).

Two benches judge the mode. ``standby`` takes the mean supply current over
49 LO periods of a 30 ns transient with pd high, the LO running and RF off.
``wake`` starts with pd high, lets it fall at 0.5 us, and reports the time
until the bias current and every bias node of the signal path (vb1, vb2,
the four stage-1 gates, the four quad gates, the four stage-1 tails and the
quad tail) stay within 1 % of their values over the last microsecond of the
30 us record, with RF and LO off. A wake that never settles reads as the
record length after the fall and fails the 20 us row. The first runs, at
commit 9b65464 on the extracted core (``signoff sim`` standby and wake):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Standby current (uA)
     - 0.033
     - 0.0001
     - 0.070
     - 0.006
     - 1.60
   * - Wake time (us)
     - 1.41
     - 2.00
     - 1.80
     - 1.10
     - 1.03

The bias current itself is back within 1 % about 25 ns after pd falls. The
stage-1 tails settle last, because vb1 must first recharge the four 3.75 pF
input capacitors and its own 0.6 pF from a 25 uA replica, and the tails then
follow the stage-1 gates. The quad gates settle before the stage-1 gates.

``make pd-toggle`` switches pd off for 1 us and on for 4 us three times,
with RF at -30 dBm and the LO running, on the extracted core at tt, ss_cold
and ss_hot (``bench/pd_toggle.sp``, 14.5 us at 5 ps steps, about 30 minutes
a corner on a loaded machine). Each wake's gain is taken over one IF period
2 us and 3 us after pd falls. The records were made at commit 290c306. The
first measurement refused every wake, because it judged the bias current
up to pd's rise through half its level, and the pull-downs already conduct
below that. It now judges the bias up to the end of the late window, and the
post was run again on the same records.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
   * - Gain of each wake, 2 us and 3 us after the fall (dB)
     - -0.440, -0.440
     - -2.970, -2.964
     - -4.193, -4.191
   * - Largest change between any two wake windows (dB)
     - 0.0001
     - 0.006
     - 0.001
   * - Bias current within 1 % after the fall (us)
     - 0.012
     - 0.025
     - 0.019
   * - Standby between toggles, LO and RF running (uA)
     - 0.024
     - 0.002
     - 0.062

The three wakes agree with each other to the last digit shown, and their
gain matches the conversion bench at the same corner, so every wake settles
and no state is carried from one power-down to the next.

The run was made again with the re-sized bias (``make pd-toggle`` at commit
a7a5849, the circuit of dbfd187), and both rows of ``signoff/sweeps/pd_toggle.toml``
were met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
   * - Gain of each wake, 2 us and 3 us after the fall (dB)
     - -0.591, -0.591
     - -1.262, -1.259
     - -3.804, -3.803
   * - Largest change between any two wake windows (dB)
     - 0.0001
     - 0.003
     - 0.001
   * - Bias current within 1 % after the fall (us)
     - 0.013
     - 0.020
     - 0.019
   * - Standby between toggles, LO and RF running (uA)
     - 0.050
     - 0.002
     - 0.129

With every block drawn (``make pd-toggle`` at commit 10c1784) both rows were
met again. The three wakes agree within 0.0002, 0.0036 and 0.0013 dB at tt,
ss_cold and ss_hot (-0.891, -1.522 and -4.052 dB late after each fall), the
bias current is back within 1 % after 21, 33 and 31 ns, and the standby
current between the wakes is 0.050, 0.001 and 0.128 uA.

Start-up pull-up left uncut
   The first candidate for the planted fault kept MS2's gate on vss, so that
   power-down does not cut it. MD5 still holds su low, so MS1 stays off and
   no current flows from pg into n1, but MS2 itself draws about 1.7 uA from
   vdd to vss for as long as the mixer is off. Standby rose to 1.71 uA at tt
   (1.06 to 3.67 uA at the other corners), which fails the 1 uA row at tt.
   The run also showed that MS2 carries about 1.7 uA at tt in normal
   operation, not the "under 1 uA" that the schematic said, and its comment
   was corrected. This slip is kept as the fault
   ``tests/faults/standby_pullup_uncut.patch``.

Results with power-down and the re-sized bias
---------------------------------------------

From the whole ``signoff run signoff/quevix.toml`` at commit dbfd187
(SIGNOFF PASS), on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Conversion gain (dB)
     - -0.59
     - -1.26
     - -3.80
     - 2.27
     - -1.82
   * - Model IIP3 (dBm)
     - -2.39
     - -4.74
     - -2.32
     - -3.14
     - -1.31
   * - Model gain less transistor gain (dB)
     - 0.08
     - 0.12
     - 0.07
     - 0.08
     - 0.07
   * - Supply current (mA)
     - 3.53
     - 2.30
     - 2.68
     - 4.59
     - 5.03
   * - Bias reference current (uA)
     - 49.9
     - 35.3
     - 39.4
     - 63.1
     - 68.0
   * - Stage-1 DC gain of the RF pair (dB)
     - 6.24
     - 6.19
     - 5.25
     - 7.64
     - 6.34
   * - Sink margin (mV)
     - 348
     - 372
     - 212
     - 520
     - 294
   * - vdd less vb1 (mV)
     - 403
     - 287
     - 320
     - 484
     - 514
   * - Start-up settle time (us)
     - 8.80
     - 9.04
     - 8.93
     - 8.65
     - 8.57
   * - Standby current (uA)
     - 0.059
     - 0.0001
     - 0.138
     - 0.009
     - 2.75
   * - Wake time (us)
     - 1.42
     - 1.87
     - 1.75
     - 1.11
     - 1.08

The gain spread over the corners is 6.07 dB. The output offset is -18.3 to
13.6 mV at 3 sigma of 30 samples at tt (mean -2.3 mV, sigma 5.3 mV), the
two-tone IIP3 at tt is -1.63 dBm, and the DSB noise figure estimate at tt is
30.7 dB. The bias rows at ss_cold give 32.7 to 38.3 uA over 30 samples, with
sigma over mean of 3.96 %.

The stage-1 DC gain is the fit's figure for the RF pair (``model`` bench).
It shows how well the bias still holds gm1 R1. From ss_cold to ss_hot it
moves by 0.94 dB, and from ff_cold to ff_hot by 1.30 dB. In a whole run at
commit b654f62, with the 0.13 um pair, these were 0.46 dB and 1.24 dB
(5.57 and 5.10 dB at the slow corners, 7.74 and 6.50 dB at the fast ones).
Over all five corners it spans 2.39 dB, against 2.64 dB before, and the
conversion gain spread fell from 6.73 to 6.07 dB.

Faults with the re-sized bias
   The same run caught all four planted faults. The standby fault gave
   1.74 uA at tt. The termination fault, which the model IIP3 row caught at
   three corners with the first bias (-11.24 dBm at ff_hot), is now caught
   at ss_cold alone, at -10.78 dBm against -10 dBm. Under the fault the
   model IIP3 reads -8.62, -8.07, -9.99 and -9.10 dBm at tt, ss_hot,
   ff_cold and ff_hot. Without it, the re-sized bias raised the model IIP3
   at ff_hot from -3.11 to -1.31 dBm.

The crossings (``signoff run signoff/crossings.toml`` at the same commit,
extracted core) give a gain of -5.13 dB at ss_hot_lowr to 3.33 dB at
ff_cold_highr, a span of 8.46 dB against the project's 11 dB, and a
smallest sink margin of 160 mV at ff_hot_low. The device margins
(``signoff run signoff/margins.toml``, schematics) keep 19.2 mV on the
stage-1 tails at ss_hot_lowr, 83.8 mV on the pairs at ff_hot_low, and
13.8 mV of quad overdrive at ss_cold_high, the smallest of each over the
five corners and five crossings.

Drawn stages: straps, ports and gate tracks
-------------------------------------------

The drawn stages were mended as layout. Every strap that carries a DC
current is drawn for its current at ff_hot with a factor of two (the kit's
technology LEF: 1 mA per um of Metal1, 2 mA per um of Metal2 to Metal4,
0.4 mA a cut), from each stage's supply current on its own supplies
(``bench/stage_dc.sp``: 3.66 mA for the summing stage and 0.533 mA for the
quad at ff_hot, 2.54 and 0.372 mA at tt). The ports moved to the facing
edges, the summing stage's gate tracks were reordered, and each extracted
transistor now carries its schematic name.

Current rule
   ``make rules`` now checks, from the drawn geometry and the currents of
   ``layout/currents.toml``, the worst current density of every strap net
   and the drop from its farthest contact to its sink. On the kept layouts
   the vss nets drop 0.47 mV (summing) and 0.36 mV (quad) from the farthest
   tail source to the pin, against 2 mV; the worst density of any net is
   0.99 of its limit with the factor of two, on the Metal1 strips and stems
   that are sized to it exactly. The tail nets drop 7.5 to 8.0 mV from the
   tail drains to the pair sources and the drain nets 8.2 to 9.3 mV; neither
   has a limit, because a current source and a resistor load sit at their
   ends. The planted ``tail_return_thin`` fault (one 0.21 um strap and one
   cut from the tail combs to the pin) reads 18.3 times the cut's limit.

Supply pins
   The first current-sized layout fed each supply from a pin at the west end
   of its 1 um rail. With resistance extracted, the summing stage's supply
   fell by 8.25 % and its stage-1 gain by 0.70 dB, because Magic attaches a
   port at one point and the whole stage current ran along the rail, about
   6 mV of vss shift. A 2 um pin on the rail at the current's centre still
   crowded the stage current into the 1 um rail, which the current rule read
   at 1.6 times its limit. Each supply now enters over the plate that
   gathers its current
   (vss over the lower tail row, vdd over the load heads), as a strap of the
   level above will tap it, and the rails only join neighbouring blocks.

Resistance extraction
   ``make rc-stages`` runs each stage's operating point and own bench at tt
   on Magic's netlists, finger by finger, with capacitance only and with
   wiring resistance (``parasitics = "rc"`` in scratch copies of the
   configurations). CI extracts capacitance only. The attempts, each a run
   of ``make rc-stages`` on the layout of that step (the steps between the
   landed layout and the kept one, commit f4928bc, were not committed):

   .. list-table::
      :header-rows: 1

      * - Layout
        - Summing supply
        - Quad supply
        - Stage-1 gain
        - Quad slope
      * - Landed (7da1093)
        - -22.6 %
        - -3.9 %
        - -1.44 dB
        - -0.21 dB
      * - Straps for their currents, pins at the rails' west ends
        - -8.25 %
        - -1.55 %
        - -0.70 dB
        - -0.10 dB
      * - Pins over the plates that gather each supply
        - -0.97 %
        - -0.50 %
        - -0.32 dB
        - -0.10 dB
      * - Each pair column on a Metal4 vertical of its own; four cuts at
          every gate via
        - -0.80 %
        - -0.41 %
        - -0.15 dB
        - +0.04 dB
      * - Six cuts on each gate stub, two rows of poly contacts, nine cuts
          on the gate verticals
        - -0.80 %
        - -0.42 %
        - -0.11 dB
        - +0.04 dB
      * - Kept: source strips in place of plates, 0.4 um gate tracks, the
          searched track orders
        - -0.80 %
        - -0.42 %
        - -0.125 dB
        - +0.03 dB

   Each pair's two halves in a column share a tail, so each column's
   sources now rise on a Metal4 vertical of their own and the pair's signal
   current closes inside the column; before, it ran along a 0.46 um strap
   across half the array and degenerated the pair. Source plates over the
   slots gave the least resistance but put 1.4 fF more on each drain, so
   the kept sources are strips over the source fingers only. In the kept
   layout, shorting one group's wiring resistance at a time in the
   resistance netlist gives back 0.039 dB on the gate nets (0.027 dB of it
   between the port and the rows), 0.042 dB on the tails, 0.031 dB on vss,
   0.020 dB on the drains, and -0.015 dB on vdd. Tried and not kept: a
   Metal2 strap over the middle tie into the tail combs (0.002 dB), a tie
   strip beside each pair row on its gate side (no change), a Metal3
   second layer on the gate tracks (no change), 2.6 um column verticals
   (0.005 dB, and 0.007 dB less with capacitance only), and thin drain jogs
   (0.017 dB more with capacitance only, 0.013 dB less with resistance).
   The stage-1 gain stays 0.025 dB outside its 0.1 dB bar and is listed in
   ``signoff/pending``; the supplies and the quad are within theirs.

Ports on the facing edges
   The summing stage's gate ports lie on its west edge, x_p and x_n side by
   side, one pitch apart from y_n and y_p, and its drain ports on its east
   edge in the order s1_p, s1_n, d1_p, d1_n. Inside the array the drain
   tracks keep the order s1_p, d1_p, d1_n, s1_n, so that each track runs
   beside the same polarity of the other pair, and they jog on Metal3 east
   of the loads into the port order. The quad's gate ports lie on its west
   edge (sum_p, sum_n, dif_p, dif_n) and its outputs on its east edge. The
   jogs are not equal: s1_n, the longest, carries 24.4 fF of wiring against
   21.8 fF on s1_p.

Gain at tt
   ``signoff sim signoff/quevix.toml conversion --corner tt`` on the
   extracted stages: -0.591 dB on the landed layout, -1.112 dB on the kept
   one (commit f4928bc), with the supply at 3.53 mA in both. The stage-1 row fell from
   3.755 to 3.578 dB (``signoff run signoff/summing_stage.toml``, SIGNOFF
   PASS) and the quad slope stayed at 10.304 per volt. The stage-1 drains
   now carry 21.8 to 24.4 fF of wiring against 16.4 to 17.2 fF: the
   current-sized drain channel and bars, the column verticals across the
   channel and the jogs to the edge ports. The gate nets carry 17.9 to
   20.7 fF against 12 to 16 fF. The routes that the edge ports shorten are
   still the top's estimates, which count their whole length until the
   wire-load groups are split into in-cell and between-cell parts.

Gate-track order
   The first reorder followed the review's example, x_p, y_p, y_n, x_n,
   with the lower row mirrored. It put y_p beside x_p and y_n beside x_n
   in both rows, 7.9 fF each with the wider tracks of that step, and the
   LO leakage at the RF pins rose from 48.3 uV (-79.3 dBm) to 284 uV
   (-63.9 dBm), with 0.34 mV of IF DC (``make lo-leakage``). A differential
   LO reaches the RF pair differentially in proportion to
   D = C(x_p,y_p) - C(x_p,y_n) - C(x_n,y_p) + C(x_n,y_n), and each row
   adds its own part, so ``make track-orders`` extracts every order of one
   row while the other keeps its own, 48 extractions in about 80 s, and
   adds the parts. The kept orders, nearest the row first, are x_n, x_p,
   y_n, y_p in the upper row and y_n, y_p, x_n, x_p in the lower one
   (D = 0.03 fF, 4.8 fF of RF-to-LO coupling in all). ``make lo-leakage``
   on the kept layout (commit f4928bc) gives 7.24 uV (-95.8 dBm) at the RF pins, 1.0 uV of
   it in common mode, and 0.173 mV of IF DC with RF off, against 48.3 uV
   and 0.183 mV on the landed layout with the same deck.

Device names through extraction
   ``signoff sim signoff/summing_stage.toml stage1 --corner tt`` at commit
   f4928bc reads the tail MTA of the extracted summing stage by its schematic name,
   ``@n.xdut.xsum.xmta.nsg13_lv_nmos[ids]``: 633.88 uA.

Tail fingers
   A first current-sized tail row used 7 um fingers to hold fewer, wider
   source straps. The tail current rose by 20 %, because the bias diode
   keeps 3 um fingers and the mirror no longer matched it finger for
   finger. Every nMOS mirror keeps 3 um fingers.

Off-grid half widths
   Straps sized from a current came out at widths such as 0.915 um, whose
   centred halves fall off the 5 nm grid, and DRC failed the contact-bar
   rules (CntB) there. ``snap_up`` rounds every sized width up to the next
   10 nm.

Landing stems
   The first current-sized drain bars met the landing stems at a corner,
   and the current rule read the junction over its limit. Each bar now
   runs on across its stem.

Whole run on the redrawn stages
   The CI run of commit 73699bf ends in SIGNOFF PASS for every
   configuration in 1352 s on eight cores. The conversion gain reads -1.11,
   -1.89, -4.41, 1.82 and -2.24 dB at tt, ss_cold, ss_hot, ff_cold and
   ff_hot (spread 6.22 dB), the model IIP3 -2.23 to -4.57 dBm, the noise
   figure estimate 31.2 dB, and the crossings -5.62 to 2.76 dB with a
   smallest sink margin of 160 mV. All four planted faults of the main
   configuration are caught; the termination fault now by 0.54 dB at
   ss_cold alone (-10.54 dBm against -10 dBm, -10.78 dBm before), so the
   margin by which the model row catches it shrank with the gain.

A drawing loop that swallowed the gate tracks
   While a tie strip beside each pair row was tried, its loop was inserted
   between the stubs and the tracks of the gate loop, and the track loop
   fell inside it, so the upper row's gate tracks were never drawn. LVS
   caught it (20 transistors against 12). The strip was not kept.

Input port and interstage drawn, wire loads split
-------------------------------------------------

The two passive blocks on the gain path are drawn by the same script
(then ``layout/draw.py``, now ``layout/input_port.py`` and
``layout/interstage.py``), signed off alone in ``signoff/input_port.toml``
and ``signoff/interstage.toml`` (tt, ss_hot, ff_cold) and enter the top
through their layout keys. Their ports take the
levels of the drawn stages' facing ports, read from the stages' layouts,
so that every pair between blocks can run as two straight straps of equal
length.

Wire-load groups
   Each group of ``netlist/quevix.spice`` is split into an in-cell part,
   which leaves with its block when the block is drawn, and a between-cell
   part, which stays until the macro is extracted. The between-cell parts
   are planned strap lengths at 0.13 fF/um: 0.077 fF/um for a 0.4 um Metal2
   strap by the kit's Magic rates, times the 1.7 by which the drawn stage-1
   drain wiring exceeded its estimate. ``signoff sim signoff/quevix.toml
   conversion --corner tt`` at commit 1103c8c: -1.112 dB before the split,
   -0.909 dB after it (commit 7cd341a), with 7 fF on each stage-1 drain
   (5 in the cell, 2 between cells) where the top had 10 fF.

Interstage layout
   The four 25 um MIMs form a 2 x 2 common-centroid array (sum_p, dif_n
   over dif_p, sum_n). Each input runs on Metal2 from the west edge to a
   Metal3 riser in the channel between the columns and up to a TopMetal1
   tab from its top plate; the risers of a pair stand mirrored about the
   array's centre, and the tab heights make both halves of each pair equally
   long. Each bottom plate reaches its output track on Metal4 through a
   Metal5 tab into the channel between the rows. The twelve bridge and tap
   resistors lie in one row east of the array, a group of three for each mid
   node, the n groups mirroring the p groups, with a bridge-sized dummy at
   each end; vb2 leaves on the south edge.

Input port layout
   CP and CN are mirrored about the cell's centre line, their Metal5 bottom
   plates widened to the pins on the west edge, the termination centred
   between them near the pins. The bias resistors lie across the centre line
   in one row (a dummy, RBP, RBN, a dummy) inside their own tie ring, the
   outputs leave at the pitch of the summing stage's x_p and x_n ports, and
   vb1 runs on Metal3 from the south edge to the north edge east of the
   plates, crossing both outputs at right angles, so that one bias line can
   pass through a column of ports. ``signoff sim signoff/input_port.toml
   return_loss``: 23.12, 20.75 and 23.08 dB at tt, ss_hot and ff_cold.

Gain at tt as each block was drawn
   All runs are ``signoff sim signoff/quevix.toml conversion --corner tt``.

   .. list-table::
      :header-rows: 1

      * - Step
        - Gain at tt (dB)
      * - stages drawn, groups not split (commit 1103c8c)
        - -1.112
      * - groups split (commit 7cd341a)
        - -0.909
      * - interstage drawn, first cut: pair halves at the ports' pitch
        - -1.615
      * - interstage with each pair's halves 2.6 um apart inside the cell
        - -1.382
      * - input ports drawn as well
        - -1.423
      * - bridge resistors 16 um long (8.3 kohm) in the schematic
        - -0.966
      * - interstage outputs mirrored, equal inputs (commit bcb5f15)
        - -0.892

Interstage first cut: pair halves too close
   With the tracks at the ports' pitch (1.06 um between s1_p and s1_n,
   1.4 um between sum_p and sum_n), Magic put 2.0 fF between the halves of
   each input pair and 2.7 to 3.0 fF between those of each output pair. A
   coupling between the halves of a differential pair loads each half like
   twice its value to ground, so each stage-1 drain saw about 10 fF where
   5 fF were estimated, and the gain fell by 0.71 dB. Inside the cell the
   tracks now run 3 um apart (``INNER_PITCH``) and jog to the ports' pitch
   at the edges; the pair couplings fell to 0.6 and 1.2 to 1.7 fF and the
   gain rose by 0.23 dB.

Tall narrow capacitors
   Drawing the MIMs 12.5 by 50 um, with the schematic's w and l changed to
   match, shortened the tracks from the edges to the array's centre by
   about 12 um. Magic then gave each stage-1 drain more, not less, because
   the top plate's longer edge adds fringe capacitance (0.037 fF per um of
   TopMetal1 edge): 6.5 to 6.8 fF to vss against 5.7 to 6.5 fF with square
   plates. The capacitors stay square.

Plate cost won back on the schematic
   Drawing both blocks cost 0.51 dB at tt against their estimates, and the
   margin to the -3 dB floor fell to 1.58 dB. The sum node is driven through
   the 69 ohm of its MIM, so each stage-1 drain sees the quad gate's node
   almost one for one: its capacitance, and the bridge resistors, which
   load each quad gate with 4.2 kohm for the RF and for the LO alike. The
   bridges were doubled to 8.3 kohm (rppd 0.5 um x 16 um), which takes the
   gain at tt to -0.966 dB (margin 2.03 dB). It costs noise, as the
   bridges' own IF-band noise at the quad gates grows with their
   resistance: ``signoff sim signoff/quevix.toml noise --corner tt`` with
   both blocks drawn gives a DSB estimate of 31.48 dB with the 4.2 kohm
   bridges and 32.27 dB with the 8.3 kohm ones. The noise row was already
   out of reach by 13 dB (``signoff/pending``); the conversion gain rows
   are locked, so the gain was kept. The interstage row's floors are set
   from these runs: the interstage bench reads -1.786 dB at tt and
   -1.875 dB at ss_hot, and the conversion gain -0.966 dB at tt and
   -4.166 dB at ss_hot, so the floors, each half of the chain's margin
   below the figure, are -2.8 dB at tt and -4.3 dB at every corner.

Fault in the interstage drawing
   ``tests/faults/interstage_plates_swapped.patch`` draws the Metal5 tabs
   of the sum pair's bottom plates to each other's track level, so CSN's
   plate joins sum_p and CSP's is left open. ``signoff run
   signoff/interstage.toml``: DRC passes and LVS catches it (15 nets in the
   layout against 14). The termination fault is planted in
   ``signoff/input_port.toml`` as well, where the return loss falls to
   0.43 to 0.55 dB at the three corners against the 10 dB row.

Kit rules on the passive blocks
   ``make rules`` now runs on all four layouts. The passive blocks carry no
   DC current but leakage: an operating point of the top at ff_hot on the
   schematics gave 33 pA through each bias resistor and 17 pA through each
   tap. ``layout/currents.toml`` gives each of their nets 1 uA, so that the
   current rule still follows every resistor head to its pin. The script
   took a resistor bridge only as a link of two bodies; the interstage's
   mid nodes join three (a tap and two bridges), so a bridge may now join
   any number of bodies with one end net each, and carries the largest
   current that one of its ends gives it (``tests/test_kit_rules.py``).

An unjoined tie ring
   Magic left the bias row's tie ring of the first input port unjoined to
   the outer ring: its ties became floating nets in the extracted netlist,
   which LVS does not see. A Metal2 strap along the centre line now joins
   the two rings.

Quad margin on schematics without their wiring
   The first CI run with both blocks drawn failed the quad's overdrive row
   of ``signoff/margins.toml``: -2.83 mV at ss_cold_high. That
   configuration simulated every cell as its schematic, while the top had
   lost the drawn blocks' in-cell wire loads, so the LO reached the quad
   gates larger than in the mixer, and the 8.3 kohm bridges raise it too.
   The row is taken over an LO cycle, so it depends on wiring capacitance.
   ``signoff/margins.toml`` now simulates the drawn blocks' extracted
   netlists, as the main configuration does: 17.8 mV at ss_cold_high,
   19.1 mV on the tails at ss_hot_lowr and 84.6 mV on the pairs at
   ff_hot_low (``signoff run signoff/margins.toml``, SIGNOFF PASS).

Whole run with four blocks drawn
   The CI run of commit 4823574 (``.ci/run`` on a fresh clone with an empty
   HOME) ends in SIGNOFF PASS for every configuration in 1660 s on eight
   cores. The conversion gain reads -0.97, -1.67, -4.17, 1.91 and -2.14 dB
   at tt, ss_cold, ss_hot, ff_cold and ff_hot (spread 6.07 dB), the model
   IIP3 -1.15 to -4.60 dBm, the two-tone IIP3 at tt -0.67 dBm, the output
   offset -17.8 to 23.9 mV at 3 sigma, and the noise figure estimate
   32.3 dB. The crossings give -5.52 to 2.98 dB with a smallest sink margin
   of 159 mV, and the block rows 23.12 dB of return loss, 3.70 dB of
   stage-1 gain, -1.79 dB of interstage transfer and 10.30 per volt of quad
   slope at tt. All four planted faults of the main configuration are
   caught; the termination fault by 0.60 dB at ss_cold (-10.60 dBm against
   -10 dBm), and by 9.4 dB or more of return loss in the input port's own
   configuration.

Held-out figures with four blocks drawn
   ``make lo-leakage`` at commit 53945b4 (the layouts of the CI run of
   4823574): 17.8 uV (-88.0 dBm) of LO at the RF pins, 10.1 uV of it in
   common mode (18.9 uV on rf_p, 2.7 uV on rf_n), and 0.67 mV of IF DC with
   RF off, against 7.24 uV and 0.17 mV with only the stages drawn. The
   review's held-out bound of about 47 uV still holds; its cause and fix
   follow below. ``make rc-stages`` at the same commit: the stage-1 gain with
   wiring resistance reads 0.124 dB below its capacitance-only figure (bar
   0.1 dB, still listed in ``signoff/pending``), the supplies -0.80 % and
   -0.42 %, and the quad slope +0.029 dB.

LO leakage through unequal sum and dif loads
   The LO reaches each RF gate through the gate-drain capacitance of two
   drains of opposite LO phase (x_p through s1_n and d1_n, x_n through s1_p
   and d1_p), and cancels there only while those drains carry equal LO
   swings. Each stage-1 drain sees, through its 69 ohm MIM, the quad-gate
   node behind it almost one for one. In the interstage of commit 4823574
   the output tracks kept the quad's port order inside the cell, so the
   dif_n plate's tab crossed the whole channel and dif_n carried 18.2 fF
   against 15.9 fF on sum_n. Extra capacitors on sum_p and sum_n in a
   scratch copy of the top confirmed the cause (``signoff sim
   signoff/sweeps/lo_leakage.toml lo_leakage``): 12.5 uV with 0.8 and
   2.2 fF, 7.5 uV with 1.6 and 4.4 fF, 3.3 uV with 2.4 and 6.6 fF.
   Adding capacitance would cost gain, so the layout was balanced instead:

   * first, the outputs mirrored about the channel's centre line (the west
     column's plates on the outer levels, the east column's on the inner
     ones), each jogging to its port's level on Metal3 east of the row:
     15.8 uV (8.1 uV on rf_p, 7.9 uV on rf_n), gain at tt -0.927 dB;
   * then the bridges' lower heads on the centre line between the output
     levels, which took the bridges' risers from 0.5 to 9.5 um per net to
     3 to 6 um alike on mirrored nets, and the output levels between the
     input levels (plus and minus 6 and 3 um against 4.5 and 1.5 um), so
     that no output runs over another plate's input: 12.5 uV, gain at tt
     -0.887 dB;
   * then the four inputs drawn equally long rather than each pair alone:
     13.1 uV, -0.892 dB, kept, because equal inputs are the stated
     drawing rule; d1_n still carries about 1.5 fF more than s1_n in the
     LO's sense (its own pair coupling and its coupling to dif_p), which
     the lengths do not set.

   With the kept layout the interstage bench reads -1.746, -1.829 and
   -1.684 dB at tt, ss_hot and ff_cold, and the conversion gain -0.892 dB
   at tt and -4.083 dB at ss_hot, which leave the interstage's floors at
   -2.8 and -4.3 dB. The plate-swap fault was rewritten for the new tab
   code: CSN's tab now runs up the channel over CDN's, and LVS reports
   sum_p and dif_n shorted.

Two fault builds at once
   The CI run of commit 6c36ec4 failed two planted faults of the main
   configuration without a design fault. The sign-off runs the fault builds
   side by side, and the termination fault now rebuilds the input port's
   layout while the uncrossed-pair fault rebuilds the summing stage's: the
   kit's PCell library writes and removes files of fixed names in the
   temporary folder while it loads, and one run removed the other's
   (``FileNotFoundError: /tmp/NoFillerStack_code_pre.py``), so that build
   failed. The layout script now holds a lock file in the temporary folder
   for as long as it runs. The start-up bench, with the start-up gate on a
   wrong net, stopped at ff_cold at 4.9 us with a time step too small in an
   isolated p-well's diode of the IF buffer, so the row gave no value there
   and the fault counted as not caught; a 1 Tohm shunt on every node
   (``rshunt``) lets it run on. The start-up figures without the fault are
   unchanged to 0.1 ns (9.0405 us at ss_cold, 8.6529 us at ff_cold, ``signoff
   sim signoff/quevix.toml startup``), and with the fault the zero-current
   start fails at ss_cold (30 us) as before.

Whole run with the interstage's outputs mirrored
   The CI run of commit 93a6059 (``.ci/run`` on a fresh clone with an empty
   HOME) ends in SIGNOFF PASS for every configuration in 1710 s on eight
   cores. The conversion gain reads -0.89, -1.58, -4.08, 1.97 and -2.08 dB
   at tt, ss_cold, ss_hot, ff_cold and ff_hot (spread 6.06 dB), the model
   IIP3 -1.16 to -4.59 dBm, the two-tone IIP3 at tt -1.00 dBm, the output
   offset -18.0 to 23.7 mV at 3 sigma, and the noise figure estimate
   32.2 dB. The crossings give -5.45 to 3.06 dB with a smallest sink margin
   of 160 mV, the quad's smallest overdrive over an LO cycle is 17.1 mV at
   ss_cold_high, and the block rows read 23.09 dB of return loss, 3.73 dB
   of stage-1 gain, -1.75 dB of interstage transfer and 10.30 per volt of
   quad slope at tt. Every planted fault is caught: the termination fault
   by 0.60 dB at ss_cold in the main configuration (-10.60 dBm against
   -10 dBm) and by 9.4 dB or more of return loss in the input port's own,
   the start-up fault at ss_cold (30 us), and the plate swap by LVS (sum_p
   and dif_n shorted). ``make lo-leakage`` and ``make rc-stages`` on the
   same layouts: 13.08 uV (-90.7 dBm) of LO at the RF pins with 0.45 mV of
   IF DC, and the stage-1 gain 0.124 dB below its capacitance-only figure
   with wiring resistance.

Bias and IF buffer drawn
------------------------

The last two blocks are drawn by the same script (then ``layout/draw.py``,
now ``layout/bias.py`` and ``layout/if_buffer.py``), signed off alone in
``signoff/bias.toml`` and ``signoff/if_buffer.toml`` (tt, ss_cold and
ff_hot, where the reference current is lowest and highest) and enter the
top through their layout keys. Their in-cell wire loads left
``netlist/quevix.spice``, which now holds only the routes between blocks.

Bias layout
   Four rows between a vss rail in the south and a vdd rail in the north:
   the resistors (a dummy, R1R, Rb, RS, R2R, a dummy, every body upright, so
   that a gradient along the row moves both replicas about Rb alike), a row
   of MN, the replicas, the start-up devices and the pd switches, each
   switch beside the device whose node it clears, the core row (dummy, MK,
   MK, MREF, MK, MK, dummy, MK in four slots of four fingers around the two
   of MREF), and the pMOS row in its own NWell and ntap ring (dummy, MP1,
   MP2, MP3, MP4, MP5, MP3, MP2, MP1, dummy in unit fingers, with MS2, MI1
   and MU1 beside it). Every terminal reaches a Metal2 track of its net in
   the channel beside its row, as the netlist gives it, so that a slip in
   the schematic reaches the layout: both planted bias faults rebuild
   through layout and extraction. Nets used in two channels and the ports
   run on a column of Metal4 lines at the west side; nbias, vb1 and vb2
   leave through the north edge, each between two vss lines, and pd enters
   at the south edge. The two 20 um MIMs stand at the west edge. The cell
   is 67.7 by 62.0 um.

IF buffer layout
   Each follower (30 fingers of 5 um at 2 um) lies in its own isolbox, the
   kit's PCell, which also draws the recognition marker and its text. The
   two boxes are mirrored about the centre line with the gate bars facing
   it; the inputs run on Metal2 along the gate bars from the west edge,
   where they sit at the levels of the quad's output ports. A ptap strip
   inside each box ties the p-well to the follower's source plate. The drain
   bars face outward and reach a Metal3 vdd line at the west end. The sinks
   lie south of the boxes as A B B A with a dummy at each end in a tie ring
   of their own, and Metal4 columns east of the boxes take each output down
   to its sinks. The cell is 87.1 by 34.4 um. The schematic's isolboxes
   were 12 by 90 um, a shape that no one-row follower fits; they now have
   the drawn size, 75.2 by 11.4 um, and the script checks that the
   follower fits inside.

IF buffer extraction
   The sign-off command does not extract a cell with an isolbox and asks
   for the project's own netlist. ``layout/extract_own.py`` runs Magic with
   the sign-off command's own settings (flattened layout, capacitance only,
   no threshold), joins the fingers and names each transistor after the
   schematic device with the same terminals, and checks widths and finger
   counts. It finds each isolbox by the kit's marker with its text, takes
   its l and w from the marker's outline and the nets of its p-well, its
   NWell ring and the substrate from the labelled metal that the tap
   contacts reach, and matches them to the schematic. Any difference fails
   ``make extract``. The netlist carries Magic's 19 capacitors (237 fF).
   The sign-off command's LVS still fails on this cell, because it cannot
   read the isolbox in the schematic (it is not among the kit devices that
   it knows, and it skips the kit's model files). The kit's KLayout deck,
   which the sign-off command runs on this layout for its isolbox, also
   leaves each isolbox's NWell terminal on the buried layer, which that
   deck joins to nothing. The item is pending with a ``tool:`` reason, and
   the own extraction stands in. Its tests cover a wrong isolbox size,
   wrong isolbox nets, a missing isolbox and a wrong transistor width, and
   the planted layout fault (the p-well ties' cuts left out) is caught by
   it.

First drafts of the IF buffer
   - The Via1 field joining each drain bar to the vdd line was placed on the
     wrong side of the bar's outer edge, so its cuts lay half off the
     Metal1 (V1.c1). The field now sits inside the bar.
   - Magic's netlist had no nbias port, because the nbias label had no pin
     shape under it, and the own extraction stopped on the port list. The
     label now has a pin.
   - The own extraction first took the ptaps inside the boxes for substrate
     ties, because the marker is a ring; it now fills the marker's hole.

Bias resistors drawn in segments
   The first drawing folded RS, R1R and R2R into serial segments of one
   PCell (5, 3 and 3) while the schematic kept each as one device. Each
   segment brings the kit model's head resistance at both ends, so the
   extracted bias read 47.95 uA at tt against 49.95 uA on the schematic,
   vb1 and vb2 fell by 9.5 and 10.9 mV, and the conversion gain at tt fell
   from -0.891 to -1.284 dB. The schematic now splits each into the drawn
   segments, and their lengths were set again on an operating point of the
   bias alone: RS 5 x 16.93 um (84.65 um for 90 um), R1R 3 x 13.8 um and
   R2R 3 x 14.8 um, which give 49.95 uA, vb1 0.7962 V and vb2 0.8118 V
   against 0.7965 and 0.8121 V before. The extracted and the schematic bias
   now agree (``signoff sim signoff/bias.toml bias --corner tt``, with and
   without ``--schematic``: 49.946 uA both).

Inverter output in the current rule
   The kit-rule script could not tell the inverter's output pd_b apart: both
   of its drains sit beside channels with their gates on pd, so no sink
   group held one and not the other. The table now accepts ``ngate:NET``
   and ``pgate:NET`` for contacts beside nMOS or pMOS channels only, and
   pd_b takes its 1 uA bound from MI1 into MI2.

Gain at tt as each block was drawn
   All runs are ``signoff sim signoff/quevix.toml conversion --corner tt``.

   .. list-table::
      :header-rows: 1

      * - Step
        - Gain at tt (dB)
        - Bias (uA)
      * - input ports, stages and interstage drawn, isolboxes at the drawn size
        - -0.8916
        - 49.945
      * - IF buffer drawn
        - -0.8915
        - 49.945
      * - bias drawn, resistors folded without the schematic
        - -1.2839
        - 47.949
      * - bias schematic in drawn segments, lengths set again (commit 7dfbafb)
        - -0.8914
        - 49.946

Bias over mismatch with the bias drawn
   ``signoff sim signoff/quevix.toml bias --corner ss_cold --samples 30`` at
   commit 7dfbafb: 32.81 to 38.29 uA, sigma/mean 3.90 % on the extracted
   bias, against 32.86 to 38.53 uA and 3.92 % on its schematic
   (``--schematic``) and 32.69 to 38.26 uA and 3.96 % in the CI run of
   commit 93a6059, before the resistors were split.

Single runs on the drawn mixer
   ``signoff sim signoff/quevix.toml`` at commit 7dfbafb: sink margin at
   ss_cold 370 mV (vb1 headroom 287 mV), standby current at tt 0.059 uA,
   wake time at ss_cold 1.88 us, bias start-up at ss_cold 9.04 us.

Run time and floating islands
   The CI run of commit 7dfbafb passed (exit 0, every configuration SIGNOFF
   PASS but the IF buffer's, OPEN on its pending LVS item) but took 2233 s
   on eight cores, against 1645 s before: the main configuration's rows
   took 991 s and its faults 807 s, and the conversion bench at tt took
   3m40s against 2m40s with the bias as a schematic. Magic's netlists leave
   a floating island at each resistor body, which the sign-off command ties
   to ground through 1e15 ohm, a conductance below ngspice's gmin, and the
   drawn bias added 14 of them. A 60 ns piece of the conversion deck at tt
   took 19.1 s as extracted, 13.9 s with the bias's islands left out, and
   9.6 s with 1 Tohm from every node to ground (``rshunt=1e12``), with the
   same iterations and time points; the IF amplitude moved by 0.1 uV of
   0.53 V and the supply current by 0.4 nA of 3.55 mA. Every configuration
   now sets ``rshunt=1e12`` (commit 10c1784). The conversion bench at tt
   takes 1m57s and gives the same -0.89135 dB, and the whole CI run takes
   1297 s.

Whole run with every block drawn
   The CI run of commit 10c1784 (``.ci/run`` on a fresh clone beside the
   shared folder, with an empty HOME) exits 0 in 1297 s on eight cores.
   Every configuration ends in SIGNOFF PASS but the IF buffer's, which ends
   in SIGNOFF OPEN on its pending LVS item. The conversion gain reads
   -0.89, -1.52, -4.03, 1.91 and -2.08 dB at tt, ss_cold, ss_hot, ff_cold
   and ff_hot (spread 5.94 dB), the supply current 3.53 mA at tt, the model
   IIP3 -1.08 to -4.59 dBm, the two-tone IIP3 at tt -0.99 dBm, the output
   offset -18.0 to 23.7 mV at 3 sigma, the sink margin 210 mV at worst
   (ss_hot) and 370 mV at ss_cold, the start-up 9.04 us at worst, the
   standby current 0.059 uA at tt and 2.75 uA at ff_hot, the wake time
   1.88 us at worst, and the noise figure estimate 32.2 dB. The bias rows
   give 32.8 to 38.3 uA and 3.90 % at ss_cold. The block rows read
   23.09 dB of return loss, 3.73 dB of stage-1 gain, -1.75 dB of
   interstage transfer and 10.31 per volt of quad slope at tt; the bias
   starts to 49.9, 35.5 and 67.6 uA at tt, ss_cold and ff_hot, and the IF
   buffer's sink margin at 1.08 V is 275, 370 and 163 mV there, with a
   follower gain at 2 MHz of -1.14, -1.06 and -1.20 dB. The crossings give
   -5.50 to 3.11 dB with a smallest sink margin of 163 mV (ff_hot_low),
   and the quad's smallest overdrive over an LO cycle is 17.3 mV at
   ss_cold_high. ``make rules`` finds no violation on the six layouts.
   Every planted fault is caught: the start-up fault at ss_cold (30 us),
   the uncut pull-up by 1.74 uA of standby current at tt, the uncrossed
   pair by -43.4 dB at ff_hot, the open termination by -10.60 dBm of model
   IIP3 at ss_cold and by 0.43 dB of return loss, the row-2 drains and the
   plate swap by LVS, the thin tail return by the current rule and the
   floating p-wells by the IF buffer's own extraction. ``make lo-leakage``
   at the same commit: 13.08 uV (-90.7 dBm) of LO at the RF pins and
   0.45 mV of IF DC, as with four blocks drawn.


Blocks made ready for assembly
------------------------------

Before the macro places them, the six drawn blocks were mended where the
macro and the I/Q pair would inherit a fault: the layout script became one
file per block, every via and track on a signal net was sized for its
resistance, and the summing stage's gate ports took the order that the pair
needs.

One file per block
   ``layout/drawing.py`` holds the shared helpers and each block has its own
   script (``layout/input_port.py``, ``summing_stage.py``, ``interstage.py``,
   ``squaring_stage.py``, ``if_buffer.py`` and ``bias.py``), as the
   schematics are. At that step the geometry did not change: a layer by
   layer XOR of all six layouts, texts included, against the previous
   script's was empty (commit ee94ae7). The six ``[[cell]]`` entries that
   nine configurations repeated are written once in
   ``signoff/common/cells.toml``, which they include.

Signal resistance
   ``make rules`` now also reports the resistance of every signal net from
   its pins to the devices that it drives, with Magic's typical figures
   (9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut, 110 and 88 mohm/sq on
   Metal1 and Metal2 to Metal5, 18 mohm/sq on TopMetal1). 1 mA enters the
   net spread over the terminals of a kind (gate contacts, source and drain
   contacts, resistor heads, a MIM's bottom plate or the Vmim cuts of its
   top plate) and leaves at the pin shapes; the figure is the mean terminal
   potential. The limits are in ``layout/signals.toml``: 1 ohm from each
   input pin to the termination and 5 ohm from every other port to its
   devices. The stages had labels but no pin shapes on their Metal2 ports,
   so they now draw them. On the previous drawing (the stages measured with
   pins added to copies) the report read:

   - input port: 18.6 ohm from each pin to the termination (Magic's own
     resistance extraction gave 19.6), 16.8 ohm from each output to its top
     plate and 13.4 ohm to its bias resistor;
   - interstage: 25.0 ohm from each input to its top plate, 36.2 to
     38.1 ohm from each output to its bottom plate and 30.6 to 33.3 ohm to
     its bridges;
   - summing stage: 5.2 to 5.9 ohm to the gates and 6.7 to 11.4 ohm to the
     drains; quad: 6.0 to 7.4 ohm to the gates and 12.2 to 12.5 ohm to the
     drains; IF buffer: 5.09 ohm to the follower gates.

   On the kept layouts (``make rules`` at commit d3b34f1) every net meets its
   limit: 0.53 ohm from each input pin to the termination, 4.50 ohm to the
   input port's top plates, 3.70 to 4.53 ohm to the summing stage's gates
   and 4.30 to 4.87 ohm to its drains, 4.70 to 4.81 ohm to the interstage's
   top plates and 4.29 to 4.64 ohm to its bottom plates, 3.98 to 4.91 ohm to
   the quad's gates and 3.99 to 4.18 ohm to its drains, and 4.75 ohm to the
   follower gates. The planted ``termination_stack_thin`` fault
   (``signoff/input_port.toml``, one head of the termination back on a
   stack of two cuts a level) reads 18.2 ohm against 1 ohm and fails
   ``make rules``; DRC and LVS pass it.

What was changed
   - The input port's termination reaches each plate through fields of
     cuts on every level over the whole gap between its head and the plate
     (81 cuts a level), and each pin sits at the plate's corner beside it.
     The outputs climb from the top plates through fields of four by three
     cuts.
   - The stages' gate tracks are 0.5 um (0.56 um on the quad), the
     verticals 0.8 um (1.12 um), each pad where a track meets a vertical
     holds three by four cuts and each gate stub two rows of six. Each drain
     landing holds four Via1 cuts, the drain ports are 1 um wide, and a
     Metal3 deck covers the port end of each summing-stage drain channel
     (45 % of its length, which holds about 80 % of its resistance) and the
     whole of the quad's.
   - The interstage's inputs run on one 1.4 um Metal2 track each and climb
     through fields of five by five cuts; its outputs run on 2.4 um tracks,
     Metal4 for the west column's plates and Metal5 for the east column's.
   - The pad helper takes the resistance that a pad must reach and needs
     the cuts for it, so that its check fails on a pad too small for its
     cuts (``tests/test_drawing.py``); it used to pass the count that the
     pad held.

Capacitance bought with the resistance
   The first cut widened every path and put a Metal3 deck over every
   summing-stage drain channel and every interstage input, and a Metal5 deck
   over every interstage output. It met every limit, but the conversion gain
   at tt fell from -0.891 to -2.604 dB (``signoff sim signoff/quevix.toml
   conversion --corner tt`` on the working tree). Each stage-1 drain carried
   6.8 to 8.0 fF more in the summing stage and 3.9 to 5.7 fF more in the
   interstage, and sum and dif 9.4 to 12.0 fF more. The sum and dif nodes hang on the stage-1
   drains through 0.94 pF MIMs, so their capacitance reaches the drains
   almost whole, and the Metal5 decks raised the coupling of sum_p to dif_n
   from 2.2 to 7.4 fF.

   A second cut decked only the port end of the summing stage's channels,
   jogged its s1 pair on Metal2, where no other track crosses it, and ran
   the interstage's inputs on one wide Metal2 track without a deck:
   -2.145 dB. With each block's earlier extracted
   netlist put back in turn, the gain at tt rose by 0.01 dB (input port),
   0.25 dB (summing stage), 0.88 dB (interstage), 0.12 dB (quad) and 0 dB
   (IF buffer). In the interstage's netlist, cutting the sum_p to dif_n and
   sum_n to dif_p coupling back to 2.3 fF gave 0.35 dB, and taking 3.5 fF to
   vss off each input gave 0.19 dB. Measured on scratch copies of the
   interstage, one wide Metal2 track adds less capacitance for its
   resistance than a Metal3 deck over a narrower one (12.3 to 13.9 fF and
   4.7 to 4.8 ohm at 1.4 um, against 13.1 to 14.8 fF and 5.1 to 5.2 ohm at
   0.8 um with a deck), and single tracks on two metals couple sum to dif
   less than decked ones (4.7 fF against 7.4 fF). TopMetal1 outputs gave 27.3 fF on
   sum_p against 26.0 fF and left the bridges at 5.8 to 6.3 ohm, so they
   were not kept. The third cut, the one kept, reads -2.017 dB, and
   -2.016 dB with the gate tracks reordered (below). Against the layout
   before this work, each stage-1 drain carries 3.4 to 4.0 fF more in the
   summing stage and 2.7 to 4.1 fF more in the interstage, and sum and dif
   5.8 to 8.9 fF more.

   The limits hold every path within 5 ohm at a cost of 1.1 dB at tt on
   capacitance-only extraction, against 0.5 dB that wiring resistance cost
   the chain before; what that trade gives with resistance extracted is
   below (resistance comparison).

Gate ports and track orders
   The summing stage's gate ports now run y_p, y_n, x_n, x_p from north to
   south, so that the RF pair lies on the tails' side. The input port puts
   the capacitor of its higher output in the north, so the LO's port is the
   RF's mirrored about its centre line, as the stage's LO pair is its RF
   pair mirrored. ``make track-orders`` with the new port order kept the
   drawn orders (D = 0.003 fF, 4.8 fF in all). With the tracks and pads
   sized for resistance the drawn orders read D = -0.300 fF, and the search
   run again gave upper row y_p, y_n, x_p, x_n and lower row y_n, y_p, x_n,
   x_p from the row outward (D = 0.052 fF, 6.0 fF in all, the least coupling
   of the ten pairs with the smallest D), which are kept.

Drain jogs
   The drain ports now lie one channel pitch below the channel's levels,
   so that each half of a pair jogs as far as the other: s1_p and s1_n one
   pitch towards the centre on Metal2, where no other track crosses them,
   and d1_p and d1_n two pitches down on Metal3 between pads of three by
   five cuts. With only the port order and the jogs changed, s1_n carried
   2.1 fF more than s1_p (2.6 fF before) and d1_n 0.3 fF more than d1_p
   (0.7 fF before). The difference of the s1 pair is not in the jogs: s1_n
   runs on the channel's bottom track, beside the lower pair row, and on the
   kept layout it has 1.5 fF more to vss and 0.6 fF more to its neighbouring
   track than s1_p on the top track. There the differences are 2.6 and
   0.2 fF. In the LO's sense (x_p reaches the RF gates through s1_n and d1_n,
   x_n through s1_p and d1_p), the summing stage and the interstage together
   load s1_n and d1_n with 40.8 and 40.6 fF on the kept layouts (33.8 and
   33.0 fF before), and s1_p and d1_p with 37.5 and 38.9 fF (31.4 and
   31.8 fF before).

LO leakage
   ``make lo-leakage`` at tt, LO at the RF pins and IF DC with RF off:

   - before this work (commit ee94ae7): 13.08 uV and 0.445 mV;
   - gate ports reordered and drain jogs equalised: 13.35 uV and 0.431 mV;
   - signal paths sized for resistance: 33.8 uV and 1.005 mV;
   - gate tracks reordered (commit d3b34f1): 24.8 uV and 1.014 mV.

   With the interstage from before the resistance sizing put back, the kept
   layout reads 16.9 uV and 0.664 mV, so the interstage holds most of the
   rise. Its risers now cross the west column's wide output tracks, which
   couples each input to the other pair's output (d1_n to sum_p 0.94 fF,
   s1_n to dif_p 0.84 fF), and the halves of each output pair differ by
   4.4 fF (sum_p 26.0 fF on Metal4, sum_n 21.6 fF on Metal5). The IF DC is
   1.0 mV against the 40 mV offset limit, and the LO at the RF pins is
   -85.1 dBm; neither has a limit.

Return loss
   The input port's own bench at tt reads 23.09 dB before and 22.86 dB
   after on capacitance-only extraction (CI runs of commits 10c1784 and
   d3b34f1); with wiring resistance, 14.97 dB before and 22.59 dB after
   (``make rc-stages``, below).

Resistance comparison
   ``make rc-stages`` now also runs the whole mixer's conversion at tt and
   the input port's return loss on Magic's netlists of the input ports, both
   stages and the interstage, finger by finger, with capacitance only and
   with wiring resistance; the bias and the IF buffer keep their merged
   netlists. It runs outside CI, three runs at a time, and the mixer with
   resistance alone takes about half an hour. The scratch configurations
   allow each run 120 minutes, because the sign-off command's default of 30
   minutes a bench is shorter than that run. At commit d3b34f1 (30 min 32 s),
   against the same run at commit ee94ae7 before this work:

   - conversion gain on Magic's netlists: -3.199 dB with capacitance only
     and -3.367 dB with resistance, -0.17 dB against the 0.3 dB bar (before:
     -2.064 and -1.669 dB, +0.40 dB);
   - RF and LO at the mixer's pins: 14.35 and 14.43 mV, 101.6 and 102.2 mV
     (differential peaks), 0.05 dB higher with resistance (before: 1.08 dB
     higher, from the 139 ohm termination);
   - return loss: 22.86 and 22.59 dB (before: 23.10 and 14.97 dB);
   - stage-1 gain: 2.807 and 2.704 dB, 0.103 dB lower with resistance against
     the 0.1 dB bar (before 0.124 dB), still listed in ``signoff/pending``;
     supplies -0.80 % and -0.42 %, quad slope +0.04 dB.

   With resistance extracted the mixer now reads 1.70 dB below its gain
   before this work (-3.367 against -1.669 dB on Magic's netlists). About
   0.94 dB of the earlier figure came from the mismatched termination, which
   lifted the LO at the pins by 1.08 dB at 0.87 dB of gain per dB of LO; the
   rest is the capacitance above.

Stage-1 floor
   The summing stage's own row, ``stage1_gain_typical`` (at least 3.5 dB at
   tt, with the extracted input port and interstage as its load), reads
   3.25 dB on the kept layout against 3.73 dB before (CI run of commit
   d3b34f1). With the interstage from before the resistance sizing it reads
   3.57 dB, and with the summing stage from before it 3.36 dB, so both
   blocks' extra wiring counts and the interstage's most.
   On scratch copies of the interstage with this bench (each a ``signoff sim
   signoff/summing_stage.toml stage1 --corner tt`` on a fresh extraction),
   the variants that still meet every limit read at most 3.29 dB (the
   outputs 7.5 um off the centre line), and tracks too narrow for the limits
   read 3.43 to 3.46 dB: 0.6 um inputs and outputs leave the interstage at 8
   to 16 ohm and still miss the floor. The floor and the resistance limits
   cannot both hold on this floorplan, so the row is listed in
   ``signoff/pending`` with these attempts, and the summing stage's
   configuration ends in SIGNOFF OPEN instead of SIGNOFF PASS.

Whole runs
   The CI run of commit d3b34f1 (``.ci/run`` on a fresh clone beside the
   shared folder, with an empty HOME; 1492 s on eight cores while ``make
   rc-stages`` ran beside it) exited 1 on the summing stage's stage-1 row.
   Every other configuration kept its verdict, every planted fault was
   caught (``termination_stack_thin`` among them), ``make rules`` found no
   violation on the six layouts and 338 tests passed. With that row listed
   in ``signoff/pending``, the CI run of commit e65e887, run the same way,
   exits 0 in 1354 s on eight cores with the same figures. Every
   configuration ends in SIGNOFF PASS but the IF buffer's and the summing
   stage's, which end in SIGNOFF OPEN on their pending items.
