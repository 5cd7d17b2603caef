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
     - ``model_gain_agreement`` at all five corners, 0.05 to 0.14 dB. The
       fit takes GAIN from the LO fundamental of the quad's conversion over
       the LO that reaches the quad gates, after stage-1 compression.
   * - 6
     - LO range of the quad at ss_cold. The LO part of sum and dif nears
       sqrt(2) Vov2, so one device of each pair nears weak inversion at
       every LO peak.
     - medium
     - Vov2 set so that the LO peak stays under sqrt(2) Vov2 at ss_cold.
       The headroom bench prints the smallest quad overdrive.
     - Own row ``quad_overdrive`` at every corner. It caught a quad of
       10 um devices going to -23 mV at ss_cold, which was changed back to
       6 um (design notes). ``model_iip3`` at all five corners, whose fit
       covers the full LO swing at the quad (-4.9 dBm at ss_cold, the
       lowest); the ``twotone`` stretch row at tt.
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

Drawn-core stage
----------------

The plan was reviewed again before the multiplier stages were drawn, with the
first cut's netlists and runs at hand, by hand calculation and by runs of the
landed revision at the crossings of the ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Crossings at low supply. Fast devices at 1.08 V and 85 C with
       low-R passives left each follower sink 111 mV against 150 mV. Slow
       devices there put the stage-1 tails 3.4 mV inside triode.
     - high
     - Followers widened to 150 um, which lowers their overdrive and lifts
       the sinks' drain by about 90 mV. The vb1 replica resistor went from
       38 um to 42 um, which lifts the stage-1 tail voltage. Lower-vdsat
       nbias mirrors (l=0.26 um, or every mirror 1.5 times wider) were
       tried and cost 0.6 to 1.2 dB of gain (design notes).
     - ``signoff/crossings.toml`` (sink and vb1 rows at five crossings,
       extracted core) and ``signoff/margins.toml`` (tail, pair and quad
       margins at the locked corners and the crossings), both run by CI.
   * - 10
     - Gain spread at the crossings. Fast devices with high-R passives at
       -40 C against slow devices with low-R passives at 85 C span 12.9 dB
       against 11 dB, because K2 R2 goes with mobility times rppd sheet
       resistance.
     - medium
     - R2 moved to silicided poly, whose +3100 ppm/K cancels most of the
       mobility drift of K2 R2. Four partial attempts are recorded in the
       design notes. The span is now 10.4 dB on the extracted core, at a
       cost of 0.4 dB at tt and a sink margin of 157 mV at ff_hot_low.
     - The goal ``crossing_gain_spread_db`` in ``signoff/crossings.toml``.
   * - 11
     - Noise peak run. The frozen LO entered as DC at the stage-1 gates
       and was blocked by the interstage capacitors, so both runs held the
       quad at its zero crossing.
     - medium
     - The peak run injects DC at the quad gates as well, each stage at
       its own LO peak, and the bench writes the frozen levels, which the
       measurement checks against the peaks.
     - ``noise`` bench and its measurement tests (a factor of 2, a swapped
       sign and an unfrozen quad all fail).
   * - 12
     - Extracted gain at tt. The stage-1 drains carried no wire load, and
       each fF there costs about 0.08 dB. With 20 fF on each drain the gain
       at tt fell from -1.13 dB to -3.03 dB.
     - high
     - Estimated drain loads in the top, then stage-1 current up 1.4
       times at the same current density, larger input and interstage
       capacitors, a 7 um quad and wider followers. The drains leave the
       array on minimum-width Metal2 through a channel between the rows.
     - ``conversion_gain_typical`` on the extracted core, and the
       block rows ``stage1_gain_typical`` and ``quad_slope_typical``.
   * - 13
     - Wire-load groups after the partition. The sum and dif loads sat in
       the summing stage's group, so drawing that stage would have dropped
       loads that lie outside it.
     - high
     - Each group of the top holds only wiring inside its own cell, or
       routes that stay when the cell beside them is drawn. The two drawn
       groups have left the top.
     - ``netlist/quevix.spice``; conversion at tt before and after the
       regrouping (design notes).
   * - 14
     - Dummies in LVS. A dummy gate against a drain strip is a real
       device on a signal net.
     - medium
     - Every dummy sits on its own diffusion with all terminals on vss.
     - ``lvs`` of both analog configurations.
   * - 15
     - A layout fault that nothing catches. A wrong but matching
       centroid order moves no figure.
     - medium
     - The planted layout fault wires the lower pair row's drains as the
       upper row's, which LVS catches.
     - ``[[fault]]`` in ``signoff/summing_stage.toml``.
   * - 16
     - The layout script takes its connectivity from the netlisted
       schematic, so LVS checks the script, never the schematic. A wiring
       slip in the schematic reaches the layout unseen.
     - medium
     - The planted schematic fault rebuilds layout and extraction before
       the conversion row is run.
     - ``[[fault]]`` ``pair_d_uncrossed`` in ``signoff/quevix.toml``
       (build ``make netlist layout extract``).
   * - 17
     - Device probes on extracted cells. Magic renumbers the devices, so a
       bench that probes ``xsum.xmta`` fails on the extracted core.
     - medium
     - Device margins inside the drawn cells are judged on their
       schematics, in a configuration of their own. DC margins do not
       depend on wiring capacitance. Since row 31, the merged extracted
       netlists also carry the schematic's device names.
     - ``signoff/margins.toml``; row 31.
   * - 18
     - Finger-by-finger simulation. Magic extracts one transistor per
       finger, and the kit's model divides its outer fringe capacitance by
       ng, so each finger carries a whole device's fringe. The extracted
       stage-1 gain read 0.48 dB low against the same layout simulated as
       multi-finger devices, and one conversion run took 9.6 minutes.
     - medium
     - ``layout/merge_fingers.py`` joins the fingers of each device into
       one transistor with ng fingers, as the schematic has them, and
       keeps every extracted capacitor. The finger-by-finger figure is
       recorded beside it.
     - The extracted rows of every configuration; the script's tests.
   * - 19
     - Bias spread at ss_cold with mismatch. The beta multiplier's current
       spreads by 11.7 % (one sigma) at ss_cold, so one of 30 fixed-seed
       samples falls to 24.3 uA, below the 25 uA edge of the bench window,
       and its run is voided. With the bridged quad-gate bias the draws
       change and three samples are voided (lowest 21.5 uA, 12.2 %).
     - medium
     - Fixed later by the re-sized reference pair of row 27. A longer
       MREF and MK at the same W/L first fell to 18 uA at ss_cold, because
       the start-up device MS3 then latched the loop at part of its current.
     - ``make offset-ss-cold``, recorded in the design notes; the bias rows
       of row 27.

Model and noise stage
---------------------

These rows come from the runs of the model and noise work, not from a
review, and are kept here with the findings that they cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Model beyond its cubic. x (1 - C3 x^2) falls again past its peak, so
       the model's two-tone output at -10 dBm per tone at ss_cold read
       lower than at -15 dBm, and a blocker in a chip simulation would
       reverse the gain.
     - medium
     - The RF is held at the cubic's peak, 1 / sqrt(3 C3), so the model
       saturates.
     - Known-answer testbench (limit check) and the planted
       ``limit_missing`` patch; ``make model-im3``.
   * - 21
     - Model parameters lost without an error. ``iverilog -P`` keeps a
       default for a value that it cannot read and exits with 0, and
       ``vvp`` exits with 0 after a run-time SORRY.
     - medium
     - The fit fails on any compiler output and compares the parameters
       that the record testbench prints with those it set. The make target
       checks the testbench's summary line.
     - ``model`` bench; ``make model-test``; ``tests/test_model.py``.
   * - 22
     - A model-moving fault that nothing catches. RF tails at the sinks'
       size moved the model IIP3 from -2.6 to -4.8 dBm at tt and
       -7.8 dBm at ss_cold, above the -10 dBm floor. Tails drawn at
       8.4 um with 28 fingers kept the extraction running for over
       17 minutes.
     - medium
     - The kept fault opens the termination of both ports, which raises
       the gain at the pins and lowers the model IIP3 against the source's
       available power.
     - ``termination_open`` fault, caught by ``model_iip3`` (at three
       corners with the first bias, at ss_cold alone with the re-sized
       one, -10.78 dBm, and -10.54 dBm with the stages drawn for their
       currents).
   * - 23
     - Quad-gate bias noise. The four 20 kohm gate resistors gave 80 % of
       the IF noise at the zero crossing (35.0 dB DSB).
     - low (stretch row)
     - Each sum gate bridged to both dif gates with a tap to vb2 on every
       bridge, so their common noise cancels. 30.6 dB at a cost of 1.0 dB
       of gain at tt. The quad's own noise sets a floor near 27.8 dB.
     - ``noise`` stretch row at tt, listed in ``signoff/pending``.
   * - 24
     - Noise bench calibration. The frozen-LO currents are found from one
       1 uA pattern, which holds only for separate sum and dif bias
       networks of equal DC resistance. A shared network put the frozen
       peak at 3.0 V and voided the run.
     - low
     - The kept network has one tap on every bridge, so the assumption
       holds and the frozen levels match the LO peaks. The bench itself
       is unchanged.
     - The bench's own check of each frozen level against its LO peak.

Power-down and remaining-blocks stage
-------------------------------------

The signed-off design was reviewed again before the power-down mode was added
and the remaining blocks were drawn, by reading the netlists, benches and
extracted capacitances, by hand calculation, and by mismatch runs of the
extracted core. Rows 26 and 28 belong to the drawing of the input ports,
the interstage, the bias and the IF buffer, which has not been done yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Wake time on a full RF and LO transient. A dead wake fails only on a
       record longer than 20 us, which at 5 ps steps costs about an hour
       per corner. vb1 must also recharge four 3.75 pF input capacitors
       from a 25 uA replica, which takes 0.5 to 0.8 us, not the 25 ns
       first assumed.
     - high
     - The wake bench runs 30 us with RF and LO off and reports when the
       bias current and every bias node of the signal path stay within
       1 % of final. A wake that never settles reads as the record length.
       Three toggles with RF and LO running are a make target.
     - ``wake_time`` at every corner, 2.0 us at worst (ss_cold);
       ``make pd-toggle``, recorded in the design notes.
   * - 26
     - The IF buffer drawn in the style of the two stages. Magic does not
       extract the kit's isolbox, and the sign-off command refuses a Magic
       netlist of if_buffer without it.
     - high
     - Sign the buffer off on the project's own extracted netlist, with
       the isolbox devices at drawn size and the marker and text that the
       kit's LVS deck needs.
     - The IF buffer is drawn with the kit's isolbox PCell, which draws the
       marker and its text, and is signed off in ``signoff/if_buffer.toml``
       on the project's own extracted netlist (``layout/extract_own.py``:
       Magic's capacitances, fingers joined, both isolboxes at drawn size,
       every transistor and isolbox matched to the schematic, or
       ``make extract`` fails), with its tests and the planted fault
       ``pwell_floating``. The sign-off command's LVS still cannot read an
       isolbox in the schematic, so ``if_buffer:lvs`` stays in
       ``signoff/pending`` with a ``tool:`` reason and the own extraction
       stands in. Row ``sink_margin`` at 1.08 V with the follower gain
       beside it.
   * - 27
     - The bias drawn as it stands. At ss_cold the reference current is
       30 uA, 20 % above the 25 uA window edge, and spreads 12 % (one
       sigma) with the mismatch of MREF against MK over a 46 mV drop on
       Rb. Common-centroid drawing removes gradients, not this random part.
     - high
     - MREF and MK at 0.35 um with 4.5 and 9 times their gate area, K = 8
       so that the pMOS mirror's own mismatch passes only in part, and Rb
       partly rsil, which holds the current's rise with temperature near
       the first cut's. MS3 of the start-up at MREF's length, because the
       old one latched the longer pair at ss_cold.
     - Own rows ``bias_current_mismatch`` and ``bias_current_spread``,
       30 samples at ss_cold on the bias bench, run by CI on the drawn
       and extracted bias: 3.90 % and 32.8 to 38.3 uA
       (``signoff sim`` at commit 7dfbafb), against 3.96 % on the
       schematic before. The drawn bias's own row ``bias_start`` in
       ``signoff/bias.toml``.
   * - 28
     - Wire loads after the remaining blocks are drawn. Each group of the
       top mixes in-cell wiring with routes between cells, so dropping a
       whole group with its drawn block leaves no route, and the gain
       reads 0.8 to 1 dB high.
     - medium
     - Split each group into an in-cell and a between-cell part, with the
       between-cell estimates taken from extraction (stage-1 drain wiring
       16 to 17 fF against 10 fF).
     - Covered: the groups of ``netlist/quevix.spice`` are split into
       in-cell and between-cell parts, the between-cell parts set at
       0.13 fF/um of planned strap (the kit's Magic rate times the 1.7 by
       which the drawn stage-1 drain wiring exceeded its estimate), and the
       drawn input ports and interstage took only their in-cell parts out.
       The gain at tt before and after each step is recorded in the design
       notes (-1.112 dB before the split, -0.909 dB after it, -1.423 dB with
       both blocks drawn, -0.966 dB with the bridges re-sized, -0.892 dB
       with the interstage's outputs mirrored, -0.891 dB with the IF buffer
       and the bias drawn as well, when the top holds only the routes
       between blocks).
   * - 29
     - LO-to-RF coupling in the drawn summing stage. Its gate tracks are
       ordered by name, so x_p runs beside y_n with 3.2 fF and x_n has no
       such neighbour. A review run at tt gave 47 uV of LO at the RF pins
       and 0.18 mV of self-mixed DC on the IF.
     - low
     - Order the gate tracks so that each RF track has as much y_p as y_n
       beside it. The review's example order, mirrored between the rows,
       put y_p beside x_p and y_n beside x_n in both rows and raised the
       leakage to 284 uV; the kept orders were chosen from all 576 pairs by
       extraction.
     - ``make track-orders`` (the search) and ``make lo-leakage``, recorded
       in the design notes: 48.3 uV before, 7.2 uV after, and 0.18 and
       0.17 mV of IF DC.
   * - 30
     - Gain over mismatch at the slow corners. It follows the bias
       reference current as about its 1.44th power, so the reference
       pair's mismatch sets most of the gain's spread (1.84 dB one sigma at
       ss_cold in a review run).
     - high
     - The re-sized reference pair of row 27.
     - The bias rows at ss_cold, and ``make gain-mismatch``, recorded in the
       design notes (gain sigma at ss_cold from 1.17 to 0.62 dB, at ss_hot
       from 0.84 to 0.29 dB).

Drawn-stage review
------------------

The two drawn stages were reviewed again as layout before any further block
is drawn, by reading the layout script and the extracted netlists and by a
resistance extraction of each stage. Rows 34 and 35 belong to the macro and
the I/Q pair, which are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Probes after the bias is drawn. Every bench reads the reference
       current as ``@n.xdut.xbias.xmref.nsg13_lv_nmos[ids]``, and extraction
       renumbered the devices, so with the bias drawn every bench would
       lose its bias probe and the dead-bias guard of row 4.
     - high
     - The merged extracted netlist names each transistor after the
       schematic device with the same model, length and terminals, and
       stops where two schematic devices cannot be told apart.
     - ``tests/test_merge_fingers.py``; the ``stage1`` bench reads a tail of
       the extracted summing stage by its schematic name (``tail_a_ua``,
       633.88 uA at tt). The conversion run with the bias extracted waits
       for the drawn bias.
   * - 32
     - Straps that carry DC current. The four stage-1 tails returned to vss
       through one 0.21 um Metal2 strap with one cut at each end, about
       three times over the kit's current rule, and the R1 heads and the
       vdd bar were over it too. With resistance extracted the supply fell
       by 22.6 % and the stage-1 gain by 1.44 dB; capacitance-only
       extraction sees none of it.
     - high
     - Every strap that carries DC current drawn for its current at ff_hot
       with a factor of two, with the cuts for it at every change of layer;
       each supply fed over the plate that gathers its current; each pair
       column's sources on a Metal4 vertical of its own.
     - ``make rules`` (current density and drop of every strap net) on both
       layouts in CI, with the planted ``tail_return_thin`` fault in
       ``signoff/summing_stage.toml``; ``make rc-stages``, recorded: supplies
       within 1 %, the quad slope within 0.1 dB, the stage-1 gain 0.125 dB
       low against 0.1 dB, and 0.103 dB low at commit d3b34f1 (listed in
       ``signoff/pending``).
   * - 33
     - Ports inside the drawn stages. The gate ports lay 34 to 37 um inside
       the summing stage's west edge and the drain ports 24 to 33 um inside
       its east edge, each pair enclosing the other; the quad's outputs lay
       11.5 and 17 um inside its edge.
     - medium
     - Gate ports on the west edges and drain ports on the east edges, each
       pair's halves side by side: x_p, x_n, y_n, y_p (now y_p, y_n, x_n,
       x_p, row 40) and s1_p, s1_n, d1_p, d1_n on the summing stage, sum_p, sum_n, dif_p, dif_n and out_p, out_n
       on the quad.
     - The gain at tt before and after, recorded in the design notes. The
       drawn input ports and interstage take their facing ports' levels
       from the stages' layouts, and the top's wire loads are split (row
       28), so the shorter routes now count only as between-cell straps;
       the macro's LVS and extracted gain wait for the macro.
   * - 34
     - An I/Q pair from two copies of the macro: two 100 ohm terminations in
       parallel, no bias pins, and pd that would stop a shared bias. A bias
       in each mixer leaves 0.88 dB of gain mismatch at ss_cold.
     - medium
     - The pair is a macro of its own, with one terminated RF port, one
       shared bias and an image-rejection budget that counts the stages'
       mismatch.
     - Not covered. Left to the I/Q pair's own review and its mismatch run.
   * - 35
     - vb1 and the LO path. vb1 from the bias in the south must cross the LO
       path that runs from the west pins into the summing stage.
     - low
     - Bias lines cross a signal pair at right angles on a shielded metal,
       crossing both halves.
     - Partly covered: the drawn input port runs vb1 on Metal3 from its
       south edge to its north edge, crossing both outputs at right angles,
       so that one bias line passes through the LO port into the RF port.
       The shield and the LO leakage at the RF pins are left to the macro,
       whose extraction will give them.

Review of the I/Q pair and the fully drawn mixer
-------------------------------------------------

The plan's review of the I/Q pair and of the fully drawn mixer (its rows 26
to 32) gave the rows below, numbered on from this table. Rows 36 to 39
belong to the I/Q pair and the macro, which are not built yet; rows 40 to
42 were mended in the drawn blocks before the macro places them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The image-rejection floor at the budget's own worst sample: a floor of
       20 dB on each of 30 samples is an error of 2.53 sigma, which a fixed
       seed fails about 29 % of the time.
     - medium
     - Rows on the one-sigma gain and phase imbalance (at most 0.55 dB and
       1 degree) and a per-sample floor of 17 dB.
     - Not covered. Left to the I/Q pair's 30-sample runs at tt and ss_cold.
   * - 37
     - LO amplitude imbalance. The gain rises 0.87 dB per dB of LO at tt, so
       0.5 dB between the chip's I and Q LO limits the image rejection to
       about 32 dB; the model, linear in the LO, is 1.6 dB high at 800 mVpp.
     - medium
     - The LO balance goes into the budget and the datasheet; the model
       follows the LO level within 0.5 dB from 200 to 800 mVpp.
     - Not covered. Left to the I/Q pair (one run per corner with LO_Q
       0.5 dB low) and to the model's LO term.
   * - 38
     - A row that cannot fail and a drop that no run sees: on the netlist
       both halves of the pair are one subcircuit, and 1 mV of vss between a
       tail's source and the bias cell moves a chain's gain by 1.2 to 1.7 %.
     - medium
     - Image rejection without mismatch only guards the pair's wiring; the
       kit-rule script reports the vss difference between the bias and the
       tails on the macro (at most 1 mV) and between the pair's halves.
     - Not covered. Left to the macro (the report on its rails) and the pair.
   * - 39
     - CI time: 30 pair samples at tt and ss_cold would take CI from about 22
       to about 50 minutes.
     - medium
     - Mismatch rows in CI on the pair's DC block sweeps, confirmed by five
       transient samples; the full runs a recorded make target.
     - Not covered. Left to the I/Q pair; the wall time of ``.ci/run`` is
       recorded in the design notes for each step.
   * - 40
     - The summing stage's port order against the pair's floorplan: its gate
       ports ran x_p, x_n, y_n, y_p from north to south with its tails in the
       south, so in the pair either the RF and LO pairs cross at every
       summing stage or the bias lines cross the whole chain.
     - low
     - Gate ports y_p, y_n, x_n, x_p from north to south, with the track
       orders searched again.
     - Covered in the summing stage: ports in that order and the track
       orders searched again by ``make track-orders`` (D = 0.052 fF); the
       input port mirrors its capacitors with the facing port, so the LO's
       port is the RF's mirrored. ``make lo-leakage`` before and after, in
       the design notes (13.08 uV and 0.445 mV before; 24.8 uV and 1.01 mV
       on the kept layout, most of the rise from the interstage's wider
       paths). The macro's and the pair's extractions are left to them.
   * - 41
     - The 100 ohm termination behind via stacks of two cuts a level,
       19.6 ohm a side, so each port terminates in about 139 ohm and the
       return loss with resistance extracted falls to 14.97 dB.
     - high
     - Every via on a low-impedance signal node sized for resistance, at
       most 1 ohm from each pin to the termination.
     - Covered: fields of cuts over the whole gap between each head and its
       plate, 0.53 ohm from each pin to the termination in the kit-rule
       script's signal report (``make rules`` in CI), which catches the
       planted ``termination_stack_thin`` fault (18.2 ohm). The return loss
       with resistance extracted, 22.59 dB against 14.97 dB before, is
       recorded from ``make rc-stages``.
   * - 42
     - Signal stacks in the chain: each stage-1 drain reached its interstage
       MIM through 25 ohm and each MIM its quad gate through about 38 ohm,
       and wiring resistance cost the conversion about 0.5 dB at tt.
     - medium
     - Signal stacks and tracks of every block sized for resistance, at most
       5 ohm from each port to its devices, reported by the kit-rule script;
       the macro's conversion on Magic's netlists with and without
       resistance within 0.3 dB.
     - Covered in the blocks: every signal net within 5 ohm in the signal
       report in CI (at most 4.91 ohm). The extra metal costs 1.1 dB of
       gain at tt on capacitance-only extraction (-2.02 against -0.89 dB).
       ``make rc-stages`` on the blocks: the conversion at tt reads 0.17 dB
       lower with resistance than without (0.40 dB higher before, from the
       mistermination). The summing stage's stage-1 row now misses its
       floor, listed in ``signoff/pending``. The macro's own comparison is
       left to the macro.
