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
   * - Quad current, each device
     - 93 uA
     - 100 uA
   * - Vov2 (vgs less vth of the model)
     - 0.123 V
     - 0.17 V
   * - dVR2, drop on each R2
     - 0.35 V
     - 0.30 V
   * - K2 R2 = dVR2 / (2 Vov2^2)
     - 11.6 per volt
     - 5.2 per volt
   * - Stage-1 tail margin (vds less vdsat)
     - 64 mV
     -
   * - Quad tail margin
     - 104 mV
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

Bias current over the corners
   The constant-gm bias gives 30 uA at ss_cold and 75 uA at ff_hot, from
   the 50 uA design value. Both lie inside the 0.5 to 2 window that every
   bench checks, but ss_cold is only 20 % above its lower edge.
