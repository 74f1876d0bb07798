..
   ---------------------------------------------------------------------------
   design_review.rst  -  findings against the macro plan and their cover
   ---------------------------------------------------------------------------

=======================================
novatestsram design review findings
=======================================

1 Findings on the plan
======================

The plan was reviewed before design work by cases worked through it by hand.
The table below gives each finding, its severity, the change made and the
bench, row or test of this project that covers it. A row marked pending names
a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The write-trip sweep starts with WWL, WBL and WBLB at VDD, where the
       cell is bistable. The operating point lands on Q = 0 or on the saddle
       and gives no trip or a false one near VDD.
     - high
     - ``benches/cell.sp`` sets Q and QB by ``.nodeset`` before each write
       sweep. ``meas/margins.py`` rejects a sweep that does not start within
       10 % of the rails and one that never flips.
     - ``tests/test_margins.py`` (saddle start and never-flip curves must
       fail). The cell bench logs the first point of every sweep and prints
       ``write0_q_start_v`` and ``write1_q_start_v``, 50 samples at all five
       corners in rows hold_snm and write_margin.
   * - DR-2
     - An operating point leaves unwritten cells and output latches at
       mid-rail, so Q drivers draw crowbar current through the averaging
       window.
     - high
     - Every full-core deck sets each bit cell, input latch and output latch
       by ``.ic`` (``benches/generate.py``) and opens with a read that no
       average includes. ``meas/core_post.py`` refuses to give a current when
       any Q sits between 10 % and 90 % of VDD as the window opens.
     - readback prints ``idd_block1_ua`` to ``idd_block4_ua`` and row
       supply_blocks holds write against write and read against read within
       20 % at tt. standby logs each Q level at the window's start.
   * - DR-3
     - signoff stops a deck after 30 minutes unless the bench sets
       ``minutes``, which a long run would exceed.
     - high
     - The readback bench sets ``minutes`` to about twice its measured time.
       PWL edges fall on the CLK edges. The march bench is pending.
     - readback in CI, at all five corners. march: pending.
   * - DR-4
     - The step count, not the solver, sets the cost. A cycle of the full core
       takes 135 to 265 steps, about 20 s of CPU.
     - high
     - Each full-core bench prints ``cpu_s`` and ``tran_steps``. Decks keep
       the largest step at 1 ns and the default reltol.
     - Every full-core bench. ``.ci/run`` prints the wall time of each
       configuration.
   * - DR-5
     - A read-stack length fault in the schematic leaves access inside 5 ns
       and never reaches the extracted column, so it is not caught.
     - high
     - The read-stack fault is aimed at the model's read-current bench and
       row model_access. The second circuit fault is a pull-up wider than the
       pass gate, aimed at write_margin.
     - Fault pull_up_wide in ``signoff/novatestsram.toml``, caught by
       write_margin. The read-stack fault and the model are pending.
   * - DR-6
     - The March controller launching on CLK rise races the closing input
       latches.
     - medium
     - The controller launches TA, TWE and TD on CLK fall, like the bench.
     - pending (march_ctrl and the march bench).
   * - DR-7
     - The write-bitline pull-ups turn on while WWL is still high, which puts
       the just-written cell in the 6T read condition.
     - medium
     - ``clock_gen`` holds PU_N high until a replica of the WWL path plus one
       stage has fallen. The cell bench prints ``read_snm_mv``, the butterfly
       margin with WWL and both write bitlines at VDD.
     - Row pullup_order (``access.pu_margin_ps`` at least 100 ps, all five
       corners). ``cell.read_snm_mv`` over 50 samples at all five corners.
   * - DR-8
     - A floating read-1 bitline beside a discharging one loses most of its
       margin to coupling.
     - medium
     - Each read bitline runs between its own WBL and WBLB, on Metal3 between
       the column's VSS and VDDA lines, so the nearest other read bitline is
       one column pitch (3.51 um) away, with a WBLB and a WBL between them.
     - Row rbl_coupling (``readback.rbl_read1_min_mv`` at sf_cold on the
       extracted column, at least 800 mV against a 583 mV sense trip). The
       track order is read off ``layout/column.tcl`` and its GDS.
   * - DR-9
     - A second START after DONE, or a START already high when TEST_EN rises,
       misbehaves.
     - medium
     - A rising edge of START clears DONE and FAIL and starts a run. A START
       high at the rise of TEST_EN starts nothing.
     - pending (march_rtl cases).
   * - DR-10
     - The ff_hot standby budget ignored the corner scaling of leakage.
     - low
     - The macro has separate periphery (VDD) and array (VDDA) supplies, so
       standby prints both currents apart.
     - standby at tt and ff_hot prints ``idd_array_na`` and
       ``idd_periphery_na``.

2 Second set of cases
=====================

A second set of cases was worked through the plan by reading alone. Each was
run on the transistor core where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - New data (and a new address) changed 2 ns after a write's CLK rise
       waits at the closed input latches. Once CLK falls, it can reach a write
       driver while the old WWL is still high and write the wrong word.
     - high
     - The input latches are clocked by LCLK from ``clock_gen``, which rises
       with CLK and, in a write cycle, falls only after the replica of the
       WWL path has fallen. New data and a new SEL then arrive after WWL.
     - Rows write_hold, write_hold_data and write_hold_select (bench
       write_hold, all five corners).
   * - R2-2
     - Readback and March pass a core whose address inputs alias or whose
       data bits cross between bits of equal parity.
     - medium
     - A run through the functional pins writes word i with only bit i set
       and reads all 16 words back.
     - Row walking_ones (bench walking, tt).
   * - R2-3
     - The write margin was swept for writing 0 only, so a sample whose
       QB side writes badly passed.
     - medium
     - The cell bench sweeps both sides and reports the lower trip level.
     - Rows write_margin (``write0_trip_mv`` and ``write1_trip_mv`` are
       printed too).
   * - R2-4
     - With CLK high for 50 ns, leakage of 15 cells holding 0 pulls a floating
       read-1 bitline through the sense trip.
     - medium
     - ``sense_latch`` carries a long-channel PMOS keeper on RBL, gated by
       the sense inverter's output. The README's timing table states the
       50 ns CLK high time that is checked; the datasheet, not built yet,
       is to carry it too.
     - Row long_high_read (bench long_high at fs_hot and ff_hot).

3 Review of the landed core
===========================

The landed core was read as at a design review (its netlists, decks, logs and
the waveforms of a write and a read at ss_cold and ff_hot), and the plan for
the drawn column, the test mode and the model was worked through by hand.
The table below gives each case and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The deck generator wrote PWL times with four significant digits, so
       1000.1 ns became 1000 ns and every edge from 1 us on was a step
       (ngspice warned of non-increasing PWL time points 57 times a readback).
     - medium
     - ``benches/generate.py`` writes every time exactly, to 0.1 ps.
     - ``tests/test_decks.py`` fails on any committed or freshly generated
       deck (both node namings) whose PWL times do not strictly rise.
   * - RV-2
     - In a write the driver pulled one bitline low while PU_N held both
       pull-ups off, so the other bitline floated. It fell to about 0.68 V at
       ff_hot and stayed near VDD less a threshold, a harder write than the
       one row write_margin measures with that bitline at VDD.
     - high
     - ``write_driver`` has a hold pull-up on each bitline, gated by the write
       data, so the side that is not pulled low stays at VDD through the
       write. PU_N keeps its ordering for the driven side.
     - Row undriven_wbl (``access.undriven_wbl_min_pct``, the lowest level of
       the undriven bitline while WWL is above half supply, at least 70 % of
       VDD at all five corners). Row column_readback writes with 20 mismatch
       samples at all five corners on the extracted column.
   * - RV-3
     - ``clock_gen`` loaded the replica wordline REPW with a 45 fF
       cparasitic, which is a wire estimate and no device.
     - medium
     - An sg13_lv NMOS gate capacitor (4.5 um by 1.0 um, 45 fF of charge over
       a full swing at tt, as a transient of its gate current gave).
     - Rows pullup_order and precharge_order (bench access, all five
       corners).
   * - RV-4
     - The output latch opens while RBL is still precharged, so a read of 0
       after a read of 0 pulses Q high for up to about 1 ns.
     - low
     - The access bench prints the least clock to output
       (``clk_to_q_min_ns``, CLK to the first Q bit leaving its old level)
       and the longest such pulse (``q_pulse_ns``) beside the largest clock
       to output, each band crossing interpolated between time points, and
       the datasheet gives all three at every corner.
     - Bench access, all five corners: least clock to output 0.290 ns
       (ff_hot), longest pulse 1.429 ns (ss_cold). ``tests/test_march_post.py``
       checks the measurement on waves of known answer, some sampled 0.1 ns
       apart.
   * - RV-5
     - The extracted column is flat (xcell0_q for xcell0.q), and signoff
       renames no node that the full-core decks reach through the array and
       the core, so their .ic lines on the storage nodes and output latches
       would name nodes that do not exist.
     - high
     - ``benches/generate.py`` writes the flat names of the extracted column,
       which the configuration simulates (``--schematic`` writes the
       schematic's names for a schematic run by hand).
     - Row start_state (bench start at tt on the extracted column): all 512
       storage nodes and 16 output latches at their ``.ic`` levels 5 ns into
       the run. Any ``.ic`` on a missing node is an ngspice error, which
       voids a run.
   * - RV-6
     - signoff rebuilds a planted copy only through a fault's ``build`` key,
       so a patch to a schematic or to the layout script without one leaves
       the clean netlist or GDS in place and is never caught.
     - high
     - Each fault entry names its build: ``make netlists`` for the bit-cell
       patch and ``make gds`` for the layout-script patch.
     - ``signoff run CONFIG --only faults`` on each configuration.
   * - RV-7
     - With the March at five corners, the model and the column's samples, CI
       comes to about 295 CPU minutes, past 120 minutes on 2 cores.
     - high
     - One budget for all of CI. The March deck sets xtrtol, which XSPICE
       elements otherwise take as 1, halving its time points. A looser reltol
       stopped at ss_cold and was dropped. Still open: the clean-clone CI took
       415.7 CPU minutes (70.4 minutes on 8 cores, about 210 on 2), against
       about 220.
     - ``.ci/run`` prints its CPU and wall time and the iterations of each
       bench. Closed under RV-11 (section 4), where ci_cpu_budget left
       ``signoff/pending``.
   * - RV-8
     - A model that reads the bitline capacitance from the extraction misses
       the junction and gate loads, which stay inside the MOS models.
     - medium
     - The model discharges RBL of the extracted column with two known
       currents (20 and 40 uA) and takes C_rbl from the difference of the
       slopes, which also cancels the keeper and the leakage: 36.8 fF against
       29.5 fF of wiring.
     - Bench model prints C_rbl and its three access terms at every corner;
       row model_access, all five corners (worst 11.9 % at fs_hot).

4 Review of the March, model and datasheet work
===============================================

The landed macro was read as at a design review (its configurations, pending
list and CI script, the controller, the model's equations, the datasheet and
the access waveforms at ss_cold), and the plan for the sign-off's cost and
the wordline-underdrive screen was worked through case by case. The table below
gives each case and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-9
     - signoff requires a cell for every command bench of a configuration of
       kind analog, then voids the rule script's run because it reads no
       netlist, so ``signoff/column.toml`` ended SIGNOFF OPEN on the two rule
       rows with reasons starting 'tool:'.
     - medium
     - The rules bench and its rows rule_lu_b and rule_wide_space moved,
       unchanged, into ``signoff/novatestsram.toml`` (kind models) as a
       command bench with no cell and no corners. Both 'tool:' rows left
       ``signoff/pending``. ``tests/test_rules.py`` still tests the script.
     - ``signoff sim signoff/novatestsram.toml rules``: 5.149 um and 0
       errors, both rows met. The whole runs of both configurations in
       ``.ci/run`` (README section 2).
   * - RV-10
     - The shmoo spanned 1.0 to 1.4 V, and all 125 of its points passed, so
       it showed no edge at which a tester could see the macro stop reading.
     - medium
     - The supply axis runs from 0.65 to 1.4 V in 50 mV steps up to 0.9 V,
       so every process corner shows failing points, and the model's read
       bench and wordline bench run to 16 ns, so their reads complete near
       the edge. The edge is checked with the access bench on either side
       at ss and ff.
     - ``make shmoo`` (``model/shmoo.py``): 225 block runs and six access
       runs at -40 C (ss_cold at 0.8, 0.85 and 0.9 V, ff_hot at 0.65, 0.7
       and 0.75 V). The model's edge is 20 to 22 mV below the transistors',
       and it passes ss at 0.85 V and ff at 0.7 V, which the transistors
       miss (datasheet section 9.2). Fixed.
   * - RV-11
     - One clean-clone ``.ci/run`` took 246.8 CPU minutes on one 8-core
       machine and 415.7 on another, more than 120 minutes on 2 cores, and a
       budget in CPU minutes means a different thing on each machine. The
       operating point with 528 .ic lines cost about 20 s in every
       full-core run.
     - high
     - The budget is counted in ngspice's Newton iterations. Every full-core
       deck sets ``noopiter`` (same operating point, byte-identical access
       waveforms, about 13 s less). The functional benches (march,
       readback, walking, long_high, start) run at reltol 2e-3, vntol 1e-5
       and abstol 1e-10, taken at the third attempt after a five-corner
       comparison; standby and the timing benches keep the default. The
       March and start runs end where their figures do. ``.ci/run`` prints
       the iterations and analysis seconds of each bench.
     - Design notes section 11 (the comparison and the two failed
       attempts). The clean-clone ``.ci/run`` of revision 70d6635 held to
       cores 0 and 1 (``taskset -c 0,1``) took 98.2 minutes, and 38.3
       minutes on 6 cores. The full-core runs took 494,272 iterations
       against 615,381 and the longest 63,953, so the aims of 60 % and
       50,000 are missed (README section 5). Fixed for the 2-core time.
   * - RV-12
     - One weak cell and one screen level cannot hold the screen's window
       at five corners: the write margin's mean runs from about 299 mV
       (ss_cold) to 459 mV (ff_hot) at 1.08 V, and no mismatch sample
       reaches either boundary.
     - high
     - Boundary cells are made at each corner by a width search of a test
       PMOS beside the Q-side pull-up, inside the benches that judge them
       (``meas/screen.py``). The window is judged through the column's own
       write driver, because an ideal bitline at 0 V gave a window (94.8 to
       194.8 mV) whose middle overkilled the 200 mV cell on the whole core
       at tt (design notes section 12.2). Screen level 60 mV, inside the
       19.8 to 98.8 mV that the five corners share.
     - Rows screen_no_overkill and screen_catch (bench screen_cell) and
       screen_core_healthy, screen_core_no_overkill, screen_core_catch and
       screen_core_level (bench screen_core, whole core with the extracted
       column and both boundary cells), all five corners at 1.08 V.
       ``make screen`` runs the March in screen mode.
   * - RV-13
     - The write-wordline driver's PMOS body is on VDD. With VWL some
       hundreds of millivolts above VDD the unselected drivers conduct and
       their source junctions forward-bias; VWL powered before VDD drives
       every write wordline; a separate VWL source takes the drivers'
       current out of the supply rows.
     - medium
     - The n-well stays on VDD and the datasheet limits VWL to VDD and
       below, powered no earlier than VDD. active_current and
       standby_current add I(VWL) to I(VDD) and I(VDDA), and the benches
       print the three apart.
     - Bench wl_supply: row wl_over_vdd (highest unselected write wordline
       with VWL at VDD + 0.1 V, at most 1.98 mV against 50 mV), row
       wl_screen_rise (selected row at 90 % of VWL = VDD - 60 mV within
       333 ps at ss_cold) and row wl_screen_level, at which fault
       wl_source_vdd (the driver's source on VDD) is aimed. README section
       2 gives the three currents.
   * - RV-14
     - A retention voltage measured with the bitlines on the cell's own
       supply misses that in the macro the periphery holds WBL, WBLB and
       RBL at VDD while VDDA falls, which raises the off pass gates' and
       read stack's drain voltage by the difference.
     - medium
     - The cell bench lowers VDDA alone, with WBL, WBLB and RBL at 1.08 V
       and both wordlines at 0, and prints the lowest VDDA at which the
       signed hold margin stays above zero.
     - Row retention (worst of 50 samples at every corner, 182.6 mV at
       fs_hot, against 225 mV, 0.9 of the 250 mV screen level) and row
       retention_core (the whole core at fs_hot, 1 us at VDDA = 250 mV,
       every bit read back).
   * - RV-15
     - A looser step control taken because a bench prints only counts and
       flags could shorten the 50 ns CLK-high window of long_high, or be
       given to a screen bench whose verdict turns on a cell near its trip
       point.
     - medium
     - ``benches/generate.py`` names the class of every bench. The looser
       setting changes tolerances only, and long_high keeps its 50 ns. The
       screen and retention benches (screen_core, retention and the March
       of ``make screen``) run at the timing class, the access bench's
       tolerances.
     - ``tests/test_decks.py`` fails if the committed or a generated
       long-high deck holds CLK high for less than 50 ns. The class table
       in ``benches/generate.py`` and the decks of screen_core and
       ``make screen``, which take the timing class's options.

5 Review of the screen work and the leakage plan
================================================

The landed screen and the plan for the standby current were read as at a
design review, and neighbour bridges were planted in the March bench. The
table below gives each case and what became of it. RV-21, on gate cells with
a size parameter, belongs to the schematics drawn from gate cells and has no
cover yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-16
     - The March writes solid data, so it exercises a bridge only between
       nets that hold opposite levels. A 100 ohm bridge between WBLB of
       column 7 and WBL of column 8 passed the March at tt and ss_cold, and
       nothing stated which pairs the March covers.
     - medium
     - The facing nets were read from the drawn column (``layout/facing.py``,
       ``make facing``): unmirrored, WBLB of bit k faces WBL of bit k+1 at
       minimum space on four layers and QB faces Q at 1.41 um. Solid data
       puts opposite levels on both. The datasheet's test section states the
       coverage, that it rests on unmirrored columns, and the column-stripe
       background a mirrored array would need (design notes section 14).
     - Cases ``tests/cases/bridge_storage_nodes.patch`` and
       ``bridge_write_bitlines.patch``, run by ``make bridges`` at tt and
       ss_cold outside CI: the storage-node bridge fails the March at
       560.24 ns and passes readback; the write-bitline bridge passes the
       March, readback and the screen's March, every write still succeeding
       with the pulled-down line at 110 to 228 mV. No bench catches it.
   * - RV-17
     - signoff/pending listed only the leakage stretch row while a part of
       the specification was not built.
     - low
     - Every part not built stays in ``signoff/pending`` under a key with no
       colon. Every part of the specification is now built.
     - CI's printed pending list.
   * - RV-18
     - A released write bitline drifts for tens of microseconds, so a
       standby window a few hundred nanoseconds after the clock stops reads
       the line's own charge.
     - high
     - The release was measured with a 100 us transient in which every
       released line settles (within 30 us), printing each line's slope in
       the last 5 us. The release was not taken (design notes 13.6), so the
       product's standby bench holds the lines at VDD.
     - ``make standby-released`` (``meas/released.py``): 2863 nA against
       2978 nA at ff_hot on the revision before the attempts, every slope
       printed as 0.0000 uV/us.
   * - RV-19
     - After a long stop a released write bitline sits near 0 V, and its
       hold pull-up must lift it before WWL rises.
     - medium
     - Not applicable while the lines stay held: the release was not taken,
       because no signal of the macro marks standby and the saving was 4 %
       of the figure (design notes 13.6). A release would need a named
       signal and the restart bench.
     - None needed in the product. The restart bench stays unbuilt with the
       release.
   * - RV-20
     - A narrower cell pull-down could not be tried: its low node sat above
       the write sweep's 10 % start window, so every sweep was rejected.
     - medium
     - The start check asks for the node to be written low within 10 % of
       VDD and the other below half of VDD, so it rejects the saddle and the
       wrong side wherever the low node sits. The read butterfly is taken
       lobe by lobe. Pull-downs of 0.30 um were then measured (design notes
       13.5) and are in this design with the periphery attempt (13.9), after
       the March stop that the pair first met was passed (13.10).
     - The cell bench at five corners over 50 samples before and after each
       change: every figure of 250 runs equal to 0.0 mV.
       ``tests/test_margins.py`` keeps its saddle, wrong-side and never-flip
       cases and adds lifted low nodes.
   * - RV-22
     - No ceiling held the CI time across the next issues: 98.2 minutes on
       2 cores before the screen's full-core runs were added, against CI's
       120.
     - medium
     - This work adds no bench to CI: the breakdown, the cell leakage bench,
       the release run and the bridge cases run outside it. Trapezoidal
       integration on the March (10 % fewer iterations in its first 600 ns)
       stopped at ss_cold and was dropped (design notes 11.4).
     - The clean-clone ``.ci/run`` held to two cores, README section 5.
       Open: see ``signoff/pending`` (ci_two_core_time).
