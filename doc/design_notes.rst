Design notes
============

These notes keep the operating point of the first cut and every design
failure met on the way, with its cause and fix. Figures come from the
schematic (``build/netlist`` cells with the estimated wire loads of
``netlist/quevix.spice``) unless a line says otherwise. Runs named
``signoff sim`` are ``signoff sim signoff/quevix.toml BENCH --corner C``.

Operating point at tt
---------------------

Taken from an ngspice ``.op`` and ``.ac`` of the whole top at tt (1.2 V,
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
   The noise bench gives 35.9 dB at tt against the stretch row of 18 dB.
   The part of the noise that arrives in the RF band at sum and dif alone
   gives about 14.5 dB. Cause: the four 20 kohm resistors that bias the
   quad gates from vb2 add their thermal noise (about 18 nV per root hertz
   each) at the IF itself. The coupling capacitors do not filter it at
   2 MHz, and the quad passes it straight to its outputs with a gain near
   gm2 R2, where the RF signal arrives only through the square law. The
   0.26 um quad made this 1.9 dB worse, by lowering the conversion gain.
   No fix has been tried yet. Larger bias resistors with a filter at the
   gates, or gates biased so that this noise is common to the four
   devices, are the candidates.

Bias current over the corners
   The constant-gm bias gives 30 uA at ss_cold and 75 uA at ff_hot, from
   the 50 uA design value. Both lie inside the 0.5 to 2 window that every
   bench checks, but ss_cold is only 20 % above its lower edge.

Results over the corners
------------------------

From the whole ``signoff run signoff/quevix.toml`` of this revision, on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Conversion gain (dB)
     - -1.13
     - -1.79
     - -5.89
     - 3.43
     - -3.34
   * - Supply current (mA)
     - 2.80
     - 1.56
     - 2.01
     - 3.68
     - 4.36
   * - Bias reference current (uA)
     - 50.3
     - 30.4
     - 37.3
     - 64.4
     - 74.8
   * - Sink margin (mV)
     - 266
     - 325
     - 209
     - 348
     - 181
   * - Smallest tail margin (mV)
     - 64
     - 41
     - 11
     - 117
     - 83
   * - vdd less vb1 (mV)
     - 423
     - 334
     - 350
     - 503
     - 507
   * - Smallest quad overdrive (mV)
     - 68
     - 21
     - 64
     - 65
     - 141
   * - Start-up settle time (us)
     - 9.30
     - 9.47
     - 9.40
     - 9.15
     - 9.12

The gain spread is 9.3 dB, set by the ss_hot and ff_cold corners, as the
untracked K2 R2 predicts. The supply current exceeds 4 mA at ff_hot. The
specification sets that limit at typical only, where it is 2.80 mA. The
stage-1 tail at ss_hot keeps only 11 mV of margin, which is the first
place to look when the stage-1 load or current moves.
