Design review
=============

The plan was reviewed before design work started, by hand calculation only.
Each finding below was fixed in the plan. The last column names what covers
it in this project now, or why nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain at tt. The budget charged the stage-1 pole and the input
       coupling to one path only, took A1 as gm1 R1 without ro1 and
       assumed a stage-1 load below what the devices give. The budget
       fell from -0.2 dB to between -2.9 and -3.8 dB.
     - high
     - Losses charged on both paths, A1 = gm1 (R1 || ro1/2), C1 from the
       sizes. First-cut aim of 0 dB.
     - ``conversion_gain_typical`` at tt on the schematic, now -1.1 dB.
       The first-cut sizes of the plan gave -3.5 dB and were changed,
       and the longer quad for offset cost 2.3 dB (design notes).
       A1, the stage-1 pole and K2 R2 from the operating point are in the
       design notes.
   * - 2
     - Headroom at ss_hot. With DC coupling the quad tail and the sinks
       fell into triode at 1.08 V and 85 C.
     - high
     - Quad AC coupled, gates on the vb2 replica, isolated followers with
       the bulk on the source, dVR2 set at ss_hot.
     - ``headroom`` bench at all five corners: the locked
       ``sink_headroom`` row at ss_cold and the own rows
       ``sink_headroom_all_corners``, ``tail_headroom``, ``vb1_headroom``
       and ``quad_overdrive`` at every corner. The crossing runs of the
       ranges have not been run yet.
   * - 3
     - Offset at tt. The quad compared the common modes of sum and dif,
       and the quad was counted as a pair. 3 sigma came to about 42 mV.
     - high
     - Interstage coupling blocks the stage-1 imbalance. Quad budgeted as
       four devices.
     - ``output_offset`` row, 30 fixed-seed samples at tt. It failed at
       -40.6 mV (3 sigma) with 0.78 um2 quad devices and passes at about
       26 mV with 6 um / 0.26 um (design notes). The offset run at ss_cold
       outside CI has not been run yet.
   * - 4
     - A dead bias. With no bias current the settle time, the sink margin
       and the offset all read as passing, and a ramp from all-zero nodes
       can start the loop through displacement current alone.
     - high
     - Every bench checks the bias current against 0.5 to 2 times its
       design value (50 uA) and voids its run outside. The start-up
       bench adds a start from the zero-current state, and reports a
       start that never reaches the window with the 30 us record length
       as its settle time, so the row fails rather than goes void.
     - ``bias_startup`` at five corners, and the planted fault
       ``bias_startup_gate`` (start-up device gate on the wrong net),
       which the zero-current start catches at ss_cold. The 1 ms ramp
       make target is not written yet and stands on the pending list.
   * - 5
     - Model agreement at the cold corners. LO compression of 1.2 to
       1.5 dB would make a small-signal model gain read high.
     - medium
     - G taken over the actual LO swing, c3 from RF sweeps at several LO
       phases.
     - Not covered yet. The model is not built and
       ``model_gain_agreement`` is pending.
   * - 6
     - LO range of the quad at ss_cold. The LO part of sum and dif nears
       sqrt(2) Vov2, so one device of each pair nears weak inversion at
       every LO peak.
     - medium
     - Vov2 set so that the LO peak stays under sqrt(2) Vov2 at ss_cold.
       The headroom bench prints the smallest quad overdrive.
     - Own row ``quad_overdrive`` at every corner. It caught a quad of
       10 um devices going to -23 mV at ss_cold, which was changed back to
       6 um (design notes). ``model_iip3`` is pending with the model; the
       ``twotone`` stretch row runs at tt.
   * - 7
     - CI time. The estimate left out the planted faults and the drawn
       blocks' checks.
     - low
     - Cost table includes them.
     - ``.ci/run`` prints its own wall time.
   * - 8
     - Start-up bench at ss_cold. A "zero state" read as all nodes at 0 V
       with vdd up puts the pMOS gate line at 0 V, so the mirror conducts
       hard and starts a loop whose start-up branch never conducts.
     - high
     - The zero-current state is defined as the pMOS gate line at vdd and
       every nMOS gate and the Rb node at vss, with the resistor-loaded
       nodes at vdd. The bench sets it with ``.ic`` and ``uic``.
     - ``startup`` bench. With the start-up gate on the wrong net the
       zero-current start stays dead at ss_cold (below 0.1 pA after 30 us), and
       the row fails there. At tt and ff_hot the loop still leaves the zero
       state through leakage, within about 1 us at tt.
