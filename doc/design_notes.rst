..
   ---------------------------------------------------------------------------
   design_notes.rst  -  design failures met and their fixes
   ---------------------------------------------------------------------------

==========================
novatestsram design notes
==========================

Each note gives a failure met while the macro was designed, its cause and the
fix that was made.

1 Bit cell
==========

1.1 Write sweep rejected at the first point
-------------------------------------------

With the first sizes (PD 0.30 um, PG 0.20 um, PU 0.15/0.13 um) the low storage
node sat at 115 to 173 mV with WWL and both write bitlines at VDD, above the
10 % start window of the write-trip measurement at 1.08 V, so every write sweep
was rejected. The nominal write margin at tt was also only 319 mV against a
350 mV target. The pull-downs were widened to 0.80 um and the pull-ups
lengthened to 0.40 um. The low node then started at 48 to 79 mV (nominal) and
the tt write margin was 388 mV. The start check was later made to reject only
a saddle or wrong-side start, and pull-downs of 0.30 um were tried again for
leakage (13.4 and 13.5) and are in this design (13.9).

2 Full core
===========

2.1 Output latch flipped after a read of 0
-------------------------------------------

In the first access run at tt every output latch that had read a 0 flipped to
1 about 1.5 ns after CLK fell, as the precharge lifted the read bitline. RCLK
had fallen 1 ns earlier and the latch was closed. The internal feedback node
swung to -0.3 V in one 0.35 ns step, which is trapezoidal-rule ringing and not
circuit behaviour. The same deck with ``method=gear`` holds the latch, so every
full-core deck now uses Gear integration, at about 35 % more time points.

2.2 Full-core transient stalled at -40 C
-----------------------------------------

The access bench took about 80 s of CPU a cycle at ss_cold against 15 s at
tt, and a 15 ns slice showed 0.6 s for each Newton iteration. The default
sparse solver is the cause: at -40 C the conductances of the off devices are
so small that its pivoting loses the sparsity of the matrix. With KLU the same
slice took 26 s instead of 275 s, with the same iterations and time points.
KLU was adopted for the full-core transients after the access bench at tt gave
the same figures to four digits and the same 664 time points with both
solvers.

3 Periphery
===========

3.1 Late precharge, pull-up and latch clocks
---------------------------------------------

The first delay PMOS of the PRE_N, PU_N and LCLK gates in ``clock_gen`` were
0.6 um long and held those clocks high about 1.3 ns past their triggers at tt,
which would have taken about 3 ns of the low phase at ss_cold. They were
shortened to 0.20 um. In the whole signoff run on the schematic the ordering
rows stay met at all five corners, with their least slack at ff_hot:
precharge_order 97.7 ps (at least 0 ps), pullup_order 660.9 ps, and
write_hold_data 1177 ps (both at least 100 ps).

3.2 Write driver fighting the pull-ups
---------------------------------------

PU_N first rose 204 ps after WCLK at tt, so the write driver pulled a bitline
against its pull-up for that long. The NOR that makes PU_N got 0.6 um NMOS and
its output inverter a 4 um PMOS, which cut the delay to 145 ps at tt.

4 Write path and clocks after review
====================================

4.1 Undriven write bitline floated through a write
---------------------------------------------------

The write driver pulled one write bitline low while PU_N held both restoring
pull-ups off, so the other bitline floated for the whole write. In the access
bench it fell to about 0.68 V at ff_hot as WWL rose and recovered only to VDD
less a threshold, so the macro wrote a harder case than row write_margin
measures with that bitline at VDD. A hold pull-up of 0.4 um, gated by the
write data (DB on WBL, D on WBLB), now keeps the side that is not pulled low
at VDD through the write, while PU_N keeps its ordering for the driven side.
What is left is a dip of about 100 ps as the cell's low node shares charge
with the bitline at the wordline's rise. Row undriven_wbl holds the lowest
level while WWL is above half supply to at least 70 % of VDD, above VDD less
an NMOS threshold, the highest level that the pass gate passes into the cell
anyway. On the schematic column without wire loads (access, one run a corner)
the lowest level was 81.2 % at tt, 78.8 % at ff_hot and 86.0 % at ss_cold.
On the extracted column the whole run of ``signoff/novatestsram.toml`` gave
86.1 % at tt and 83.9 % at ff_hot, the lowest of the five corners.

4.2 A designed delay on a wire estimate
----------------------------------------

The replica write wordline in ``clock_gen``, whose fall lets PU_N and LCLK
go, was loaded by a 45 fF cparasitic, the kit's element for estimated wire
loads, which is no device. It is now an sg13_lv NMOS gate capacitor of 4.5 um
by 1.0 um. A transient of its gate current over a 0 to 1.2 V ramp at tt gave
40 fF for 4 um by 1 um and 50 fF for 5 um by 1 um, so 4.5 um gives the 45 fF
of charge of the old load. Its capacitance falls below threshold, as the pass
gates of the real wordline do. On the schematic column without wire
loads (access, one run a corner) pullup_order was 706.8 ps at ff_hot and
1200 ps at ss_cold, and precharge_order 84.0 ps and 190.8 ps. With the
extracted column the whole run gives 704.6 ps and 129.5 ps at ff_hot, the
least of the five corners, against 660.9 ps and 97.7 ps in the previous
revision's run.

4.3 Bench edges from 1 us on were steps
----------------------------------------

``benches/generate.py`` printed PWL times with four significant digits, so
1000.1 ns was written as 1000 ns and every edge from 1 us on became a step,
with 57 warnings of non-increasing PWL time points in each readback log. The
times are now written to 0.1 ps, and ``tests/test_decks.py`` fails on any
committed or generated deck whose PWL times do not strictly rise. It found 5
such sources in the readback deck of the previous revision.

5 Column layout
===============

5.1 Read bitline beside a write bitline
----------------------------------------

In the first drawing of the bit cell RBL ran next to WBL on Metal3, and the
extraction gave RBL 35.3 fF, of which 16.2 fF coupled to WBL, which swings
fully in every write. RBL was moved to the middle of the cell, between the
VSS and VDDA lines (0.55 um from each), which left 1.9 fF of coupling to WBL
and 29.5 fF on RBL in all.

5.2 Access time against the wire estimate
------------------------------------------

The extracted column carries 120 fF of wiring, with 29.5 fF on RBL against
the 8 fF that the schematic column estimated. Clock to output in the access bench rose from
0.606 ns on the schematic column without wire loads to 1.058 ns on the
extraction at tt, and from 1.005 ns to 1.840 ns at ss_cold, still inside the
5.0 ns limit and the 3.5 ns stretch row. One readback cycle at tt costs
14.9 s of CPU on the extraction (987 s and 7360 time points for 66 cycles)
against 13.0 s on the schematic column (857 s and 7172 points), both with
other runs sharing the machine.

5.3 Fourteen rows written at once
---------------------------------

The column bench first set its background by writing 0 into rows 1 to 14 in
one cycle, with their 14 write wordlines raised together. No cell flipped at
tt on the schematic: the 14 pull-downs on the WBLB side, through their pass
gates, pulled WBLB to 36 mV against the 0.4 um hold pull-up, and WBL came down
only to 0.42 V against the 14 pull-ups. The macro never writes more than one
row, so the bench was changed instead: it runs its five cycles twice, the
second pass with every cell and every data bit inverted by its ``.ic`` lines
(``alterparam`` and ``reset`` keep the mismatch sample), and every value that
it reads was written by the column itself.

6 Corner crossings
==================

The shortest bench of each block (cell, access and column) was run once,
outside CI, at the crossings that the supply range (1.08 to 1.32 V) and the
temperature range (-40 to 105 C) allow. The run was made by ``make
crossings``, which executes::

    signoff run crossings/core.toml -j 2 --out build/crossings/core

The bit cell and the periphery are simulated from their schematics and the
column from its extracted layout, in all 16 places of the core and alone in
the column bench. Every device is nominal. The cell margins are therefore
single values, not the worst sample of a mismatch run as in CI.

The crossings are defined in the table below.

============== ======= ====== =========== ==============================
Crossing       Devices Supply Temperature Resistors, capacitors and HBT
============== ======= ====== =========== ==============================
ss_cold_high   ss      1.32 V -40 C       wcs
ff_hot_low     ff      1.08 V 105 C       bcs
sf_cold_high   sf      1.32 V -40 C       typical
fs_hot_high    fs      1.32 V 105 C       typical
ss_cold_bcs    ss      1.08 V -40 C       bcs
ff_hot_wcs     ff      1.32 V 105 C       wcs
============== ======= ====== =========== ==============================

Every row is met at every crossing, and no block stops working. The figures
of that run are listed below. The first six lines are the rows, held to the
limits of the macro.

============================== ============ ============ ========== ============ =========== =========== ==========
Figure                         Limit        ss_cold_high ff_hot_low sf_cold_high fs_hot_high ss_cold_bcs ff_hot_wcs
============================== ============ ============ ========== ============ =========== =========== ==========
clk_to_q (ns)                  at most 5    1.028        1.066      0.841        0.915       1.808       0.750
pullup_order (ps)              at least 100 738.1        945.5      640.4        825.8       1201        712.1
precharge_order (ps)           at least 0   166.2        183.9      140.0        161.3       293.3       129.5
hold_snm (mV)                  at least 150 528.9        335.0      515.0        386.4       472.1       376.2
write_margin (mV)              at least 200 450.9        468.3      458.9        608.1       309.5       608.1
column reads right             at least 4   4            4          4            4           4           4
access bits right of 48                     48           48         48           48          48          48
undriven write bitline low (%)              85.91        84.95      85.98        84.43       87.51       83.88
read SNM (mV)                               346.8        178.4      334.0        211.7       294.3       195.0
column read of 0 (ps)                       618          646        517          531         1159        447
access CPU (s)                              116.6        102.9      113.5        104.3       119.1       109.7
access time points                          669          627        668          643         634         648
============================== ============ ============ ========== ============ =========== =========== ==========

Clock to output is longest at ss devices with fast passives and 1.08 V (1.808
ns), where the low supply outweighs the faster wiring. The write margin is
also lowest there (309.5 mV), and the hold margin is lowest at ff devices,
1.08 V and 105 C (335.0 mV). The write-0 and write-1 trips are equal at every
crossing, as the nominal cell is symmetric. The two write margins of 608.1 mV
at 1.32 V and 105 C fall in the same step of the write sweep, which moves by
0.1 % of the supply. The column read of 0 is the time from RWL0 to Q at half
supply in the column bench. The undriven write bitline is the lowest level of
the write bitline that is not pulled low while WWL is high, as a share of VDD.
The starting levels of the write sweeps and the column bench's own node counts
are kept with the run in ``build/crossings/core``.

7 Test mode
===========

7.1 Controller vectors taken in reverse order
---------------------------------------------

The first d_cosim instance of the controller listed its input nodes as CLK,
TEST_EN, START, Q0 to Q15, in the bit order of the wrapper's input vector, and
its outputs likewise from TA0. In a 400 ns run with a clock, TEST_EN and a
START edge, no output ever moved. d_cosim gives the first node of a vector
list to its most significant bit, so the controller saw Q15 as its clock. The
bench now lists both vectors from the most significant bit (Q15 first, CLK
last; FAIL first, TA0 last), and the same run showed TWE high for the 16
writes of the first element and TA counting up from the first CLK fall after
START.

7.2 Twice the time points of any other full-core bench
------------------------------------------------------

The first March runs took 4015 s of CPU and 36016 time points at tt (221 a
cycle), twice the points of a readback cycle. Short runs of seven cycles
removed one part at a time: the DAC outputs replaced by PWL sources, and the
ADC bridges on Q, changed nothing, while removing every XSPICE element halved
the points (797 against 1571), and a lone ADC bridge on CLK, whose output went
nowhere, brought them back (1507). With any XSPICE element in the circuit,
ngspice takes a truncation tolerance of 1 in place of 7 unless the variable
xtrtol is set. ``set xtrtol=7`` gave 838 points for the same seven cycles, and the March
deck now sets it, so it runs at the truncation tolerance of every other
bench.

A looser deck (xtrtol 20 and reltol 2e-3, 501 points for the seven cycles)
was tried next. It stopped at ss_cold with "timestep too small" at 1842.16 ns,
2.16 ns after a CLK fall, and was given up, so the March deck keeps ngspice's
default reltol of 1e-3. The earlier deck at reltol 2e-3 and a truncation
tolerance of 1 had shown the same pass flag, operation count and DONE time at
tt as the default settings (3220.2 ns), for 17 % less CPU. The March now runs
at reltol 2e-3 with xtrtol 7, after the comparison of section 11.2.

7.3 The transistor-level run can fail
-------------------------------------

``make march-fail`` (outside CI) runs a copy of the March bench patched by
``tests/cases/march_stuck_cell.patch``, which holds the storage node Q of word
9, bit 5 at ground with a voltage source. At tt, with the deck of that time
(default transient settings), the run reported pass 0: FAIL rose at 1360.24 ns,
the CLK fall that compares the first read of 1 from word 9 (operation 67, in
the element up (r1, w0)), and stayed high. DONE still rose at 3220.24 ns after
160 operations, and the clean deck passed with the same DONE time.

8 Read-access model
===================

8.1 Column wired with WCLK on RCLK
----------------------------------

The model's first column runs wired the extracted column's ports in the wrong
order, with WCLK on the RCLK pin, so the write driver ran during the read and
the bitline figures were wrong. The instance line now follows the port order
of the column's subcircuit.

8.2 Bitline capacitance probe held up by the keeper
---------------------------------------------------

The read-bitline capacitance was first taken from a 10 uA discharge. At 1.4 V
and -40 C the sense latch's keeper held RBL above the trip, and five shmoo
points failed. Two currents (20 and 40 uA) are now used, and the difference
of their slopes cancels the keeper and the leakage currents on RBL. The result
is 36.8 fF, of which 29.5 fF is the extraction's wiring.

8.3 Output delay read fast from an ideal ramp
---------------------------------------------

t_out was first taken with the read bitline pulled down by an ideal current
ramp, and came out 6 to 15 % below the full core. It is now taken from a real
read of 0 in the extracted column, with RWL rising as fast as in the wordline
run.

8.4 A narrowed read stack was not caught
----------------------------------------

The first planted read-stack fault narrowed the pull-down MRD to 0.15 um. With
MRA in series the read current fell only to 0.70 times, which moved the
model's error from -10 % to about 0 %, inside the 15 % of model_access. The
fault is now a slipped decimal point (4.0 um for 0.40 um), which raises the
read current 1.8 times and the error to 18.9 to 22.9 % at the five corners.
Part of that catch rests on the model's bias: an unbiased model would show
about 12 to 16 % under the same fault.

8.5 Full-core access depends on the largest step
------------------------------------------------

At fs_hot the full-core clock to Q is 1.382 ns at the benches' 1 ns largest
step, 1.339 ns at 0.1 ns and 1.298 ns at 30 ps. The model's comparison keeps
the 1 ns step, so that its simulated access equals access.clk_to_q_ns.
Against the 30 ps run its error is about 6 %.

9 Controller benches and flow
=============================

9.1 Figure line not last in the Verilator bench
-----------------------------------------------

The first Verilator testbench ended with ``$finish``, after which Verilator
printed a line of its own below ``failures = N``, so the figure was not the
last line of the run. The bench now stops its clock and ends with no events
left, run with ``+verilator+quiet``, and ``logic/run_bench.sh`` fails unless
exactly one figure line is printed. A variable named ``before`` in the core
model did not compile, because it is a SystemVerilog keyword, and was renamed.

9.2 One routing violation cleared late
--------------------------------------

In every run of the flow on march_ctrl the detailed router went from 96
violations at its first iteration to one Metal3 spacing violation between CLK
and VDD, which held until iteration 11 and then cleared. The routed design has
no violation, but this is the one place with little room: a change to the
floorplan or the placement density should be checked against it first.

10 Shmoo
========

10.1 Block benches too short below 0.9 V
----------------------------------------

The model's read bench ended 4 ns after RWL started to rise and its wordline
bench 3 ns after CLK, which is ample from 1.0 V up. At ss_cold, 0.8 V and
-40 C the read of 0 had not reached Q by then, so the block run stopped with
"not settled to 0 V by 6e-09 s" and printed no figures. Both benches now run
to 16 ns. The largest step is set, so the figures of a run that settled
within the old window do not change, and at ss_cold, 0.8 V the run gives a
model access of 6.42 ns.

10.2 Block runs at 0.6 V
------------------------

At 0.6 V the block runs failed in three ways: the wordline bench's operating
point met a singular matrix (tt, 0 C), which the model's run treats as an
error, RWL never reached 90 % of the supply within the wordline bench (ss_cold,
-40 C), and the read bench's RBL never fell through the trip (ss_cold, 0 C).
The shmoo's supply axis therefore starts at 0.65 V. There, and at the other
cold points far below the edge, Q does not settle within the read bench's
16 ns. The shmoo counts such a point as failing and draws it grey, because
it lies well below the 5.0 ns edge, and stops on any other failed run.

11 Sign-off cost
================

The cost of a run is counted in ngspice's Newton iterations (its "Total
iterations"), which are the same on every machine. On this machine one
iteration of the whole core takes about 21.5 ms of one core (access at tt,
2747 transient iterations in 59 s, unloaded).

11.1 Starting operating point
-----------------------------

The start bench (tt, 20 ns, 528 .ic nodes) took 470 iterations and 29.3 s of
analysis, of which the operating point took 210 iterations and about 25 s.
ngspice first tries a plain Newton solve, which never converges against the
.ic lines and gives up after 100 iterations, and then steps gmin. Each
iteration with .ic lines held costs about 120 ms in place of 21 ms. The
variants below were run on the same deck by hand.

=============================== ========== =========== =========================
Start of the deck               Iterations Analysis s  Waveforms against today's
=============================== ========== =========== =========================
528 .ic lines (today)           470        29.3        (reference)
no .ic lines                    585        11.8        cells start anywhere
one word's .ic lines            509        10.2        cells start anywhere
.nodeset in place of .ic        680        25.7        not compared
.ic on Q only (293 nodes)       470        27.0        1.4 uV apart
528 .ic lines, noopiter         369        16.5        identical
.ic on Q only, noopiter         369        13.7        1.4 uV apart
uic (no operating point)        393        7.0         not compared
=============================== ========== =========== =========================

``noopiter`` skips the plain Newton try and starts with gmin stepping, which
reaches the same operating point: the start bench's waveform file is
byte-identical. Every full-core deck, the model's full-core read included,
now sets it. The access bench gave byte-identical waveform files and equal
figures at all five corners, with 101 iterations fewer at each, and
write_hold gave equal figures at all five corners. ``uic`` was not taken, because every node without an .ic line then
starts at 0 V, the decoder outputs included, and a write-wordline driver could
fire before its input settles. The Q-only variant saves 3 s more but moves the
start by 1.4 uV, so it was not taken either.

11.2 Step control of the functional benches
-------------------------------------------

Short runs of the March (its first 30 cycles, 600 ns) compared settings one
at a time at tt, and two at ss_cold. Each has ``method=gear klu`` and the
deck's xtrtol of 7 unless stated; "loose" stands for ``vntol=1e-5
abstol=1e-10``.

========================================== ======== ========== ===========
Setting                                    Corner   Iterations Time points
========================================== ======== ========== ===========
default tolerances, 1 ns largest step      tt       15654      3669
noopiter, reltol 2e-3, loose               tt       11239      2791
the same with a 4 ns largest step          tt       10674      2527
noopiter, reltol 4e-3, loose               tt       9700       2403
the same with a 4 ns largest step          tt       9260       2151
reltol 4e-3, loose, xtrtol 12              tt       9120       2042
noopiter, reltol 4e-3, loose               ss_cold  11098      2403
the same with a 4 ns largest step          ss_cold  10724      2187
========================================== ======== ========== ===========

In these runs half the time points fall in the first 0.5 ns after a CLK
edge, where the clock buffer's PWL corners, the controller's bridge events
and the core's own clocks all cut the step. The rest of the cycle is set by
the largest step, which is why a 4 ns largest step helps on top of a looser
reltol.

Each setting below was then run whole at all five corners with the command
at the end of this section, and compared with the same benches at the
default setting by ``python3 -m meas.compare``. A setting is taken only when
every count and flag is equal, DONE moves by less than 1 ns, the supply
currents (readback's average and its four block currents, and every standby
current) by less than 2 %, readback's block spread by less than 2 points,
the lowest read-1 bitline by less than 10 mV, and no run stops on "timestep
too small".

1. reltol 4e-3, loose, 4 ns largest step. readback at ss_cold stopped with
   "timestep too small" at 963.37 ns, 3.4 ns after a CLK fall (trouble at
   node clk). The four other readback corners read every bit, in 17555 to
   21050 iterations against 29193 to 32394, with every current within
   1.9 %. The rest of the attempt was stopped.
2. reltol 2e-3, loose, 4 ns largest step. readback met every bound at all
   five corners in 22111 to 24804 iterations against 29193 to 33067. The
   standby current at ss_cold moved from 5.785 nA to 5.604 nA (3.1 %, the
   periphery's 5.03 nA by 3.6 %), and the March at sf_cold stopped with
   "timestep too small" at 262.33 ns, 2.3 ns after a CLK fall. Short runs
   then showed the standby current at 5.60 to 5.61 nA at reltol 2e-3 with
   either abstol and either largest step, so reltol alone moves it, and the
   first 300 ns of the March at sf_cold passed with a 1 ns largest step.
3. reltol 2e-3, loose, 1 ns largest step, with standby left at the default
   setting (its average of a few nA is what moved).

The third setting was taken. Its runs and today's are compared below
(iterations today and with the setting, then the judged figures today and
with the setting). Every count and flag is equal, DONE moved by at most
0.02 ns, the readback currents by at most 1.3 % (block 2 at sf_cold),
the block spread by at most 0.65 points (sf_cold, 7.904 to 7.254), the read-1
bitline by at most 1 mV, and no run stopped. The standby runs, at the default
setting, are byte-equal in their figures and 101 iterations shorter through
``noopiter``. Over the 30 runs the iterations fell from 656,649 to 507,989
(23 %), and the longest run from 83,124 (March, ss_cold) to 63,953 (the same).

========== ======== ======================= ===============================================
Bench      Corner   Iterations               Figures, today / functional class
========== ======== ======================= ===============================================
march      tt       80481 / 58621           pass 1/1, 160/160 operations, 80/80 writes,
                                            DONE 3220.25/3220.24 ns
march      ss_cold  83124 / 63953           pass 1/1, 160/160, 80/80, 3220.32/3220.33 ns
march      ff_hot   75523 / 61395           pass 1/1, 160/160, 80/80, 3220.21/3220.20 ns
march      sf_cold  82613 / 62177           pass 1/1, 160/160, 80/80, 3220.27/3220.29 ns
march      fs_hot   75990 / 60375           pass 1/1, 160/160, 80/80, 3220.27/3220.29 ns
readback   tt       31343 / 23663           512/512 bits, 61.94/61.80 uA, spread
                                            6.667/6.490 %, read-1 RBL 1200/1200 mV
readback   ss_cold  33067 / 25677           512/512, 54.78/54.42 uA, 6.655/6.286 %,
                                            1080/1080 mV
readback   ff_hot   29193 / 23246           512/512, 76.98/77.32 uA, 6.291/6.322 %,
                                            1319/1319 mV
readback   sf_cold  32394 / 23069           512/512, 55.43/55.25 uA, 7.904/7.254 %,
                                            1080/1080 mV
readback   fs_hot   29663 / 23773           512/512, 56.80/56.65 uA, 6.536/6.164 %,
                                            1080/1080 mV
walking    tt       15981 / 12152           256/256 bits
walking    ss_cold  17995 / 13892           256/256
walking    ff_hot   14651 / 11943           256/256
walking    sf_cold  16315 / 12171           256/256
walking    fs_hot   14552 / 12118           256/256
long_high  tt       1571 / 1231             32/32 bits, lowest RBL 1200/1200 mV
long_high  ss_cold  1602 / 1253             32/32, 1080/1080 mV
long_high  ff_hot   1559 / 1201             32/32, 1318/1318 mV
long_high  sf_cold  1673 / 1233             32/32, 1080/1080 mV
long_high  fs_hot   1518 / 1199             32/32, 1079/1079 mV
standby    tt       2645 / 2544             32/32 bits, 34.19/34.19 nA
standby    ss_cold  2766 / 2665             32/32, 5.785/5.785 nA
standby    ff_hot   2553 / 2452             32/32, 2978/2978 nA
standby    sf_cold  2792 / 2691             32/32, 8.687/8.687 nA
standby    fs_hot   2554 / 2453             32/32, 686.4/686.4 nA
start      tt       470 / 141               528/528 nodes
start      ss_cold  547 / 169               528/528
start      ff_hot   449 / 130               528/528
start      sf_cold  636 / 281               528/528
start      fs_hot   429 / 121               528/528
========== ======== ======================= ===============================================

The readback's array current (idd_array_ua, about 1 uA of the 55 to 77 uA,
and no row's figure) moved by 3 to 10 %, and the March's least pin set-up and
hold by up to 23 ps. Both are shown by the comparison and judged by no bound. The
start runs are shorter for the reason in section 11.3 as well.

The printed done_cycles was at first the DONE time over the clock period to
five digits, so its last digit followed 0.01 ns moves of DONE (160.00 against
160.01 at tt and ff_hot in this comparison). It now prints the whole number of
cycles, 160 in every run of both settings, and both sets of March waveforms
were measured again by the new code for the table.

The runs were made with, on the revision before the classes and on this one::

    signoff sim signoff/novatestsram.toml march readback walking long_high \
        standby start --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 5 --out build/cmp/base
    python3 -m meas.compare build/cmp/base build/cmp/functional

11.3 Simulated time that no figure used
---------------------------------------

The March ran 163 cycles (3260 ns), though DONE rises at 3220.2 to 3220.3 ns
and nothing is measured after it. It now runs 161 cycles and one CLK low
phase (3230 ns). The start bench checks its nodes at 5 ns and ran to 20 ns;
it now stops at 6 ns. The 50 ns CLK-high window of long_high and the 200 ns
averaging window of standby are kept, and ``tests/test_decks.py`` fails if the
long-high deck's CLK is high for less than 50 ns.

11.4 Trapezoidal integration on the March
-----------------------------------------

The first 600 ns of the March at tt took 10114 iterations and 2299 time
points with ``method=trap`` against 11292 and 2791 with Gear (221 s against
245 s of analysis), both at the functional class's tolerances. The whole
March with trap then stopped at ss_cold with "timestep too small" at
303.33 ns. The runs at sf_cold and tt were stopped before they ended, and
the functional class keeps Gear (copies of the March deck run by ``signoff
sim``).

11.5 Bench order that did not set the run order
------------------------------------------------

The March and readback benches were moved to the top of the bench list of
``signoff/novatestsram.toml`` so that the longest runs would start first and
short ones fill the workers at the end. A 2-core clean-clone run then started
readback first and the March only after the cell bench, in the order of the
rows of the limits file, not of the bench list. The move was reverted; the
run order follows the locked rows, which the project cannot reorder.

11.6 Newton tolerances and sources without breakpoints
-------------------------------------------------------

Three more settings were tried for the 2-core time, each on a copy of the
readback deck at tt (the design before the leakage attempts, extracted column,
23,694 iterations and 5591 time points as run by ``signoff sim``). A vntol of
1e-4 in place of 1e-5 gave 23,451 iterations (1.0 % fewer), and abstol 1e-9
added to it 23,192 (2.1 % fewer), with the time points unchanged, so the
Newton tolerances are not what sets the cost. Of the 5591 time points 760
were rejected by the truncation-error test and none by a Newton failure (no
step in the saved waves is an eighth of the one before), and most accepted
points fall within 3.5 ns of a CLK edge, where every pin source's corners are
breakpoints. The pin sources were then written as behavioural sources on
``pwl(time, ...)``, which set no breakpoint: 3324 time points but 27,861
iterations, and 256 of the 512 bits read wrong, because the steps then ran
across the sources' corners. ``maxord=3`` and ``maxord=4`` with Gear gave
exactly the baseline's iterations and time points. None of these settings was
taken; the five-corner comparison of 11.2 was not run for them.

12 Screens
==========

The write-wordline drivers take their high level from VWL, the array from
VDDA, and the underdrive and retention screens move one of them alone. The
figures here come from ``signoff sim`` runs of the benches named, at 1.08 V,
on the bit cell's and the write driver's schematics (``screen_cell``) and on
the whole core with the extracted column (``screen_core``).

12.1 Test device at minimum length
----------------------------------

The boundary cell's test PMOS, in parallel with the Q-side pull-up, was first
drawn at 0.13 um. The narrowest device the kit allows (0.15 um) already took
the ss_cold write-0 trip from 309 to 177 mV, below the 200 mV boundary, and
at tt the trip rose with width (219 mV at 0.15 um, 229 mV at 0.20 um), so the
width search could not bisect. At the pull-up's own length of 0.40 um the
trip falls steadily with width at every corner, and both boundary widths
(0.315 to 1.843 um) lie well inside the 0.15 to 8 um search range.

12.2 Screen level set from an ideal bitline overkilled in the macro
-------------------------------------------------------------------

The first screen level, 145 mV, was the middle of the window that the bit
cell gives with its write bitline held at 0 V by an ideal source: 94.8 to
194.8 mV over the five corners. On the whole core at tt with VWL at 1.08 V
less 145 mV the cell of 200 mV write margin stayed unwritten, so that level
would have failed good parts. The cell of 100 mV margin was not written at tt
even with the write wordline at VDD: column 7's WBL settled at 100 mV through
the write cycle and the cell sat at its trip point (Q at 0.81 V, QB at
0.11 V). The write driver pulls WBL low through two NMOS in series (0.6 and
1.2 um), and a boundary cell, whose test device makes its Q side strong,
drives a steady current through its pass gate into them. The write margin
of the specification assumes an ideal bitline, so the macro needs more of it
to write a cell than the definition says.

The window is now judged through the column's own write driver. A DC sweep
raises the write wordline on the bit cell with the driver pulling WBL low
(D at 0, WCLK and PU_N high), and the window edge is VDD less the wordline
level at which Q flips. The edges are listed below, with those of the ideal
bitline for comparison.

========= ================== =================== ================== ===================
Corner    Catch, ideal (mV)  No overkill, ideal  Catch, driver      No overkill, driver
========= ================== =================== ================== ===================
tt        92.3               195.8               -7.2               128.8
ss_cold   91.8               194.8               19.8               151.3
ff_hot    94.8               199.3               -43.2              98.8
sf_cold   92.8               196.3               12.3               145.8
fs_hot    93.3               196.3               -39.7              105.3
========= ================== =================== ================== ===================

The five corners share 19.8 to 98.8 mV through the driver, and the screen
level is 60 mV, 40 mV from the catch edge at ss_cold and 39 mV from the
no-overkill edge at ff_hot. A negative catch edge means that the normal mode
already fails the 100 mV cell, which the whole core showed at tt, ff_hot and
fs_hot. At ss_cold and sf_cold the normal mode writes it and only the screen
fails it. The whole core agrees with the DC edges at every corner, both
boundary cells included (datasheet section 10.4).

12.3 Planted fault caught at the cold corners only
--------------------------------------------------

The planted fault wires the write-wordline driver's source to VDD. It was
first aimed at row screen_core_catch. Its first run, at tt, still met that
row, because the 100 mV cell is not written at tt with the write wordline at
VDD either (section 12.2). It is caught there only at ss_cold and sf_cold,
where the normal mode writes that cell (a copy of the project with the
patch: weak_caught 0 and the write wordline at 1085 mV at ss_cold). The
clean-clone run with it so aimed passed its faults check, but the fault
reran the whole-core screen at five corners, 693 s of analysis, while the
CPU of the clean-clone runs put the 2-core time near CI's 120 minutes (a
2-core run of that revision beside the 6-core runs still had three of its
five March runs to go at 78 minutes). The fault is now aimed at row wl_screen_level of bench wl_supply,
which holds the selected write wordline within 10 mV of VWL at the end of the
write window: under the fault it ends 60.0 mV above VWL at tt and at ss_cold,
in a second of simulation. Row screen_core_level, which holds the write
wordline of the whole core's screen write at or below VWL plus 20 mV, fails
under the fault as well (1086 mV at tt and 1085 mV at ss_cold against
1040 mV).

12.4 Hold margin measure at low VDDA
------------------------------------

The butterfly measurement of the hold rows rejected healthy butterflies at
low VDDA: the curve ends beyond the stable points exceed 0.2 % of the span,
so it counted three or four lobes (tt at 190 mV, ff_hot and fs_hot at 240 to
280 mV, with 50 to 90 mV of margin left). It also cannot return a margin at
or below zero, which the retention voltage must interpolate across. The
retention voltage uses a signed margin that measures each lobe on its own
side of the Q = QB diagonal, equal to the old measure on all 500 butterflies
at 1.08 V. Near the retention voltage at fs_hot the high node sits at only 76
to 92 % of VDDA from the pull-down's leakage, so the 10 % start window of the
hold sweeps is applied at the highest level (250 mV) alone, and at every
level the forced node is checked to run from 0 to VDDA.

12.5 March in screen mode
-------------------------

``make screen`` (``python3 -m meas.screen_march``) copies the macro's
configuration with one command bench and runs it by ``signoff sim
build/screen/screen.toml screen_march --corner tt --at vdd=1.08``. The bench
finds the 100 mV boundary cell at tt (1.346 um, 99.81 mV), then runs the
March deck twice side by side with VWL at VDD - 60 mV from the start, at the
timing class's step control: on the healthy core, which passed (DONE at
3220.27 ns after 160 operations, FAIL low, 1573 s of CPU), and with the
boundary cell as bit 7 of word 5, which failed (FAIL rose at 2040.27 ns, at
the read of word 5 in the fourth element, down r0 w1, 1583 s). A first run at
the earlier level of 145 mV was stopped when the level moved to 60 mV, and no
result of it is kept.

12.6 A planted fault that voided the cell bench
-----------------------------------------------

The first clean-clone run with the write margin against the wordline level
in the cell bench failed its faults check: under pull_up_wide (bit-cell
pull-ups 0.30 um wide at minimum length), sample 47 at sf_cold could not be
written at dV = 200 mV with the write bitline down to -0.1 VDD, the post
script stopped on it, and the run gave no write margin at all, so the row
could not fail. A level that a cell cannot take is now printed as a comment
and its figure, which no row reads, is left out, while a cell that the
supply-level write cannot flip still stops the run. Under the fault all 250
runs then gave their figures and write_margin fell to 98.9 mV (sf_cold,
sample 47), against 200 mV.

13 Standby current
==================

The standby current is what the transceiver pays while the DSP holds its
tables: clock stopped low, wordlines low, read-bitline precharge on, the
write bitlines held at VDD by their pull-ups. Every figure below comes from
``signoff sim`` on the whole core with the extracted column in all 16 places,
the rest of the core from its schematics, unless a bench of one cell is named.

13.1 Where the standby current goes
-----------------------------------

``make standby-breakdown`` writes a copy of the standby deck in which every
block's supply pin, and each bitline between the periphery and the cells,
hangs from the macro's VDD through its own 0 V source
(``meas/standby_breakdown.py``). The column in it is the extraction itself,
split device by device by the node each device touches, so the split adds no
wire and leaves the wiring capacitors on their nets. A block's own current is
its supply current less what it sends into the cells through the bitlines.
The copy's total equals the standby bench's to the digit (2978 nA at ff_hot,
34.19 nA at tt). With KLU the 0 V sources tripled the Newton iterations (the
ff_hot run reached signoff's 30-minute stop), so the copy uses ngspice's
default solver (2484 iterations at ff_hot against 2455 for the standby bench).
The table gives the revision before the attempts below.

==================================== ============ ========= =========
Part                                  ff_hot (nA)  tt (nA)   ff_hot
==================================== ============ ========= =========
bit cells, from VDDA                  911.8        13.8      30.6 %
bit cells, read-bitline leakage       330.3        1.9       11.1 %
bit cells, write-bitline leakage      223.8        1.0       7.5 %
precharge, own                        0.6          0.1       0.0 %
sense latch, own                      307.9        2.8       10.3 %
write driver, own                     99.8         6.2       3.3 %
read wordline drivers                 344.8        2.6       11.6 %
write wordline drivers, from VDD      13.7         1.0       0.5 %
write wordline drivers, from VWL      331.8        1.8       11.1 %
row decoder                           51.9         0.7       1.7 %
clock generator                       190.8        1.6       6.4 %
input latches                         145.5        0.5       4.9 %
test multiplexers                     25.6         0.2       0.9 %
total                                 2978         34.2      (11.63 nA a bit)
==================================== ============ ========= =========

By pin, VDD carried 1734 nA at ff_hot, VDDA 912 nA and VWL 332 nA. The cells
with their bitline leakage take 1466 nA (5.73 nA a bit), half of the figure,
so the periphery alone cannot bring the macro to 1 nA a bit. Of the
periphery, the 32 wordline drivers' output PMOS (3.0/0.13 um, off with the
full supply across them) take 677 nA and the clock generator 191 nA.

13.2 Floor of the cell
----------------------

``make cell-leakage`` runs ``benches/cell_leakage.sp`` through its own
configuration ``leakage/cell.toml`` (outside CI) at tt and ff_hot. Each path
of one cell (VDDA, WBL, WBLB, RBL) has its own source, both wordlines are low
and RBL is at VDD, with the write bitlines held at VDD or left open through
1e15 ohm. Currents come from a transient, which a DC operating point matches
to 2e-12 nA. The floor is a cell with every width at the kit's minimum of
0.15 um, NMOS at 0.13 um long (a longer sg13_lv NMOS leaks more) and
pull-ups 1.0 um long. At ff_hot, in nA:

============================ === ============ ====== ====== ====== ======
Cell                         Q   Write lines  VDDA   WBL    RBL    Total
============================ === ============ ====== ====== ====== ======
PD 0.80 um (before)          0   held         3.583  0.873  1.377  5.835
PD 0.80 um (before)          1   held         3.488  0.873  0.335  4.699
PD 0.30 um (this design)     0   held         1.561  0.873  1.377  3.813
PD 0.30 um (this design)     1   held         1.467  0.873  0.335  2.677
floor, every W 0.15 um       0   held         1.293  1.105  1.105  3.506
floor, every W 0.15 um       1   held         1.282  1.105  0.342  2.731
floor, every W 0.15 um       0   released     1.293  0      1.105  2.399
floor, every W 0.15 um       1   released     1.282  0      0.342  1.624
============================ === ============ ====== ====== ====== ======

The WBL column is the write bitline on the cell's low side, the other one
draws 3 pA. At tt the cell before the attempts drew 55.7 / 47.1 pA from VDDA
(Q = 0 / Q = 1), 3.66 pA into the low side's write bitline and 8.15 / 2.22 pA
from the read bitline, and this design's cell (attempt 2) drew 24.3 / 15.7 pA
from VDDA. At tt most
of the VDDA current is gate and junction leakage, not the off pull-down. The floor is 3.12 nA a bit on average with the write bitlines
held and 2.01 nA released. Under the specification's standby the read
bitline stays precharged, so the read stack leaks 0.34 to 1.1 nA a cell
whatever is done to the rest, and the off pull-down alone leaks about 1 nA:
a read-decoupled 8T cell of sg13_lv devices cannot reach 1 nA a bit at
ff_hot before any periphery is counted. The same bench printed single
devices: an NMOS of L 0.13 um leaks least at W 0.20 um (0.873 nA at ff_hot),
less than at 0.15 um (1.105 nA), and no length above 0.13 um leaks less at
any width.

13.3 Attempt 1 on leakage_per_bit: longer periphery PMOS
--------------------------------------------------------

Every large periphery PMOS that is off in standby with the full supply across
it went from L 0.13 um to 0.25 um at 1.5 times the width: the read and write
wordline pull-ups of the 16 wordline drivers (3.0/0.13 to 4.5/0.25 um) and the
RCLK, WCLK, replica, PU_N, PRE_N and LCLK inverters' PMOS of the clock
generator. At 0.25 um and 1.5 times the width a device keeps 95 % of its
drive at ss_cold and leaks 3.7 times less at ff_hot. Past 0.25 um the width
that buys the drive back eats most of the further gain (off current per unit
of drive at ss_cold 0.078 nA/uA at 0.13 um, 0.022 at 0.25 um, 0.019 at
0.40 um). The NAND and NOR stages ahead were not widened.

On the cell of that revision the standby current at ff_hot fell from 2978 nA
to 2354 nA (11.63 to 9.195 nA a bit): the periphery from 1512 to 888 nA, the
cells unchanged. The read wordline drivers fell from 345 to 94 nA, the write
wordline drivers' VWL current from 332 to 80 nA, the clock generator from 191
to 69 nA. At tt the standby current fell from 34.19 to 31.06 nA. The cost:
access at ss_cold 1.840 to 1.989 ns (limit 5.0 ns), at tt 1.058 to 1.211 ns,
because the larger gates load the stages before them; active current at tt
61.8 to 67.1 uA (limit 150 uA); the screen's write-wordline rise 333 to
441 ps at its worst corner (limit 1000 ps). pullup_order, precharge_order
and undriven_wbl gained margin at every corner. The cell is untouched, so the
hold and write margins are unchanged.

13.4 Write-trip start check
---------------------------

A narrower pull-down could not be tried: the write-trip measurement rejected
every sweep whose low node started above 10 % of VDD, and at 0.30 um the low
node sits at 115 to 173 mV with WWL and both write bitlines at VDD (1.1). That
window stood for DR-1, a sweep starting at the saddle or on the wrong side.
The start check now asks that the node to be written low starts within 10 %
of VDD and the other below half of VDD, wherever the pull-down puts it. A
saddle start (both nodes away from the rails, 0.54/0.54 V and lopsided ones
such as 0.62/0.47 V), a wrong-side start and a sweep that never flips are
still rejected. The definition and the bench's conditions are unchanged.

The narrower cell then met a second trap of the same kind: the read butterfly
(WWL on, both write bitlines at VDD, no row) counted the tails beside the
lifted low node as a third lobe, and the post voided whole runs, hold and
write figures with them (44 of 50 samples at ff_hot). The read figure is now
taken lobe by lobe with the signed measure that retention already uses, and
the hold row keeps its lobe count. The cell bench at all five corners over
the 50 samples, on the 0.80 um cell before and after each change, gave every
figure of all 250 runs equal to 0.0 mV. ``tests/test_margins.py`` keeps its
saddle, wrong-side and never-flip cases and adds seven.

13.5 Attempt 2 on leakage_per_bit: narrower cell pull-downs
-----------------------------------------------------------

The cell's pull-downs were narrowed from 0.80 to 0.30 um, chosen over
0.40 um on all three counts. Worst of 50 samples over the five corners at 1.08 V
(schematic cell, ``make cell-attempt``):

============================ =========== =========== ===========
Figure                       PD 0.80 um  PD 0.40 um  PD 0.30 um
============================ =========== =========== ===========
hold_snm (at least 150)      313.8 mV    335.7 mV    341.1 mV
write_margin (at least 200)  253.4 mV    278.2 mV    286.9 mV
retention (at most 225)      182.6 mV    173.7 mV    174.5 mV
read butterfly (no row)      150.9 mV    99.7 mV     78.4 mV
cell VDDA at ff_hot          3.54 nA     1.86 nA     1.51 nA
============================ =========== =========== ===========

A narrower pull-down moves each inverter's trip point up, so the hold
butterfly opens and the written side flips earlier: the write margin, the
macro's smallest margin, gains 33.5 mV instead of being spent. What is spent
is the read butterfly and the screen's window. Through the column's write
driver the window of the 60 mV screen level is now 15.3 to 74.8 mV over the
five corners (19.8 to 98.8 mV before), 14.8 mV from the overkill edge at
ff_hot (38.8 mV before); screen_cell's rows hold at every corner. The
retention voltage rises at the cold corners (sf_cold 117.6 to 169.8 mV) and
stays inside its limit. The pull-down to pass-gate ratio is 1.5. Below
0.30 um the gain is at most 0.19 nA a bit.

The column was redrawn for it (``layout/column.tcl``, ``pd_w`` 0.30, pitch kept).
Its first build had 32 M1.b errors: the Q and QB straps started 0.05 um below
their storage contacts, which the narrower strip brought within 0.135 um of
the write wordline's pad. Each strap now ends flush with its contact. The
column's configuration passes (DRC clean, LVS matched, extracted in all 16
places). On the periphery of before attempt 1, the standby current at ff_hot
fell from 2978 to 2462 nA (array 912 to 396 nA) and access at ss_cold stayed
at 1.840 ns.

13.6 Attempt 3 on leakage_per_bit: write bitlines released
----------------------------------------------------------

``make standby-released`` reruns the standby deck at ff_hot with the four
pull-ups of every write driver tied off in a copy of the extracted column,
for 100 us (``meas/released.py``), so each released line settles (at 146 to
311 mV on WBL and 781 to 1319 mV on WBLB with the bench's data, within 30 us).
Every line's slope over the last 5 us prints as 0.0000 uV/us, so C dV/dt
on some 25 fF of line is far below 1 % of the figure. On the revision before
the attempts the current fell from 2978 to 2863 nA (11.18 nA a bit), all of it
from VDD. The saving, 0.45 nA a bit, is an upper bound, because the release
was ideal. Access, active current and the cell margins were not run for it,
because it changed only a copy of the standby run.

The release was not taken. The macro has no standby pin, and with the clock
stopped low every existing signal says "precharge phase", in which the write
bitlines must be restored for the next write. A release keyed to a pending
write (WE while CLK is low) would leave the first write after a long stop to
lift a line from near 0 V within the set-up time before WWL rises, the hazard
of RV-19, for 4 % of the standby current. The restart bench that such a
release needs (five full-core runs) would also cost CI time that it does not
have.

13.7 Input-latch PMOS stopped the access bench
----------------------------------------------

A second periphery step put the input latches' output PMOS (0.60/0.13 um,
off whenever a latch holds 0) at 0.90/0.25 um, which took 52 nA off at
ff_hot. The access bench at ff_hot then stopped with "timestep too small" at
42.66 ns, 2.5 ns after a CLK fall, trouble at node clk, while access at the
other corners ran. A bench that cannot run fails its rows, so the change was
reverted. Its cause was not found.

13.8 Readback stopped at ss_cold with the narrower cell alone
-------------------------------------------------------------

With the 0.30 um cell on the periphery before attempt 1, readback at ss_cold
stopped at 62.76 ns with "timestep too small", trouble at node xbuf_clk.net1
(the bench's clock buffer). The same deck at the timing class's default
tolerances read all 512 bits, so the stop came from the functional class's
step control, not from the cell. With both attempts in place the project's
deck reads all 512 bits at ss_cold (27,728 iterations), and a copy with
``itl4=40`` gave the same run to the iteration, so no setting was changed. A
stop of this kind is a property of the step control on this circuit, not of
one change, and every full-core bench runs at every corner in CI.

13.9 Both attempts together
---------------------------

With attempts 1 and 2 in place, the clean-clone ``.ci/run`` of revision
9ce2710 on 6 cores passed the column's configuration, caught all four planted
faults of the macro's and met 37 of its 38 rows. The March at fs_hot stopped
with "timestep too small" at 1784.97 ns, so its row got no value and the run
failed, and the circuits first went back to the sizes before the attempts.
The stop was then traced (13.10), the March bench's bridges were given 10 ps
of delay, and both attempts are in this design. The table sets the whole run
of this design (clean-clone ``.ci/run`` of revision 98e32a1, 6 cores) beside
the whole run of the design before the attempts (revision 628ba74), on the
extracted column.

================================ ==================== ====================
Figure                           Before the attempts  This design
================================ ==================== ====================
standby at ff_hot                2978 nA              1838 nA
  array (VDDA)                   912 nA               396 nA
  periphery (VDD)                1734 nA              1363 nA
  write wordlines (VWL)          332 nA               80 nA
leakage per bit at ff_hot        11.63 nA             7.18 nA
standby at tt                    34.2 nA              23.1 nA
  VDD, VDDA, VWL                 18.6, 13.8, 1.8 nA   16.8, 5.8, 0.5 nA
access at ss_cold                1.840 ns             1.989 ns
active current at tt             61.8 uA              66.2 uA
hold_snm, worst of 250           313.8 mV             341.1 mV
write_margin, worst of 250       253.4 mV             286.9 mV
retention, worst of 250          182.6 mV             174.5 mV
model_access, worst              11.9 %               11.2 %
screen_core_level, worst         1026 mV              1032 mV
wl_screen_rise, worst            333 ps               440 ps
pullup_order, worst              704.6 ps             1383 ps
write_hold_data, worst           1271 ps              2236 ps
March                            pass at five corners pass at five corners
full-core iterations in CI       526,714              569,981
================================ ==================== ====================

Every row of both configurations is met. The longer periphery PMOS slow the
rise of the clocks and wordlines, so access at ss_cold rises by 8 % and the
write wordline and pull-up edges move later, which widens the ordering
margins. The full-core runs take 8 % more Newton iterations (the March at
ss_cold 73,933 against 64,345).

13.10 March stop at fs_hot
--------------------------

The stop came 4.87 ns after a fall of CLK in the write phase of the March,
where every address and data latch opens: the latch clock falls behind PU_N,
and the local inverse clock of every input latch was at 0.64 to 0.71 V and
rising at 1.5 to 1.6 V/ns at the last accepted point (a copy of the deck that
saves every node from 1783.5 ns). From a step of 0.44 ns ngspice failed
Newton fourteen times in a row, dividing the step by eight each time, down to
its floor of 1e-11 of the largest step, and named no node or device. Copies
of the deck with ``itl4=40`` or ``100``, ``rshunt=1e12``, ``gmin=1e-11`` and
the default sparse solver in place of KLU stopped at the same time point, so
the stop is a step sequence that no retry leaves, not a matrix or a Newton
limit. Copies that change the sequence before it passed the point:
``reltol=1e-3`` (46,351 iterations to 1800 ns against 38,229 to the stop),
``vntol=1e-6 abstol=1e-12`` (37,945), and the bridges and controller at
10 ps of delay in place of 1 ps. The last changes no circuit and no tolerance,
and moves the controller's outputs by 18 ps. With it the March passed at all
five corners (``signoff sim signoff/novatestsram.toml march --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot``: DONE at 3220.2 to 3220.3 ns, least pin
set-up 9.695 ns, 64,214 to 73,933 iterations), and the whole run then passed.
The cause inside the step control was not found. With 13.7 and 13.8, three
small changes have each stopped a different full-core run, two of them with
a change at the input latches or their clock, so a stop of this kind remains
possible after any change of the periphery, and every full-core bench runs at
every corner in CI.

14 Neighbour bridges
====================

A defect between two columns bridges what faces across their boundary, and
a bench exercises it only when the two nets hold opposite levels.

14.1 Facing nets
----------------

``make facing`` (``layout/facing.py``) places two copies of the column's GDS
side by side, unmirrored and mirrored both ways, and prints for each pair of
nets the nearest approach across the boundary on each layer, leaving out
pairs with another shape between them. The array places its columns
unmirrored. The nearest pairs are listed below.

=============== ================== ========================= ==============
Assembly        Facing nets, k/k+1 Layer and space (um)      Run (um)
=============== ================== ========================= ==============
unmirrored      WBLB / WBL         Metal1 0.18, Activ 0.21,  83.9 on Metal3
                                   Metal2 0.25, Metal3 0.41
unmirrored      QB / Q (each row)  Activ 1.41, Metal1 1.55   0.30 and 1.34
unmirrored      D / D, xwrite_db   GatPoly 0.61              0.13
unmirrored      RBL / RBL, sense   GatPoly 0.71              0.13
mirrored        WBL / WBL and      as the unmirrored WBLB /  as above
                WBLB / WBLB        WBL pair
mirrored        Q / Q, QB / QB     Activ 1.41, Metal1 1.55   as above
=============== ================== ========================= ==============

With solid data, as the March writes (TD is broadcast to all 16 bits), QB(k)
and Q(k+1) hold opposite levels in every element and WBLB(k) and WBL(k+1) in
every one of its 80 writes. Readback's and the screen's data (0xAAAA and
0x5555) never does, because neighbour bits always differ. The like-named
pairs (the periphery's D, xwrite_db, RBL and sense nodes, and in a mirrored
array every pair of the cell) need neighbour bits that differ, which
readback gives and the March never does.

14.2 Bridges planted
--------------------

``make bridges`` applies ``tests/cases/bridge_storage_nodes.patch`` (1 kohm,
QB of bit 7 to Q of bit 8 in word 5) and ``bridge_write_bitlines.patch``
(100 ohm, WBLB of column 7 to WBL of column 8) to copies of the March and
readback decks and runs both at tt and ss_cold, on the revision before the
leakage attempts.

================ ========= ============================== ======================
Bridge           Corner    March                          readback
================ ========= ============================== ======================
QB7 / Q8         tt        FAIL at 560.24 ns, first read  512 of 512
                           of word 5 (element 2)
QB7 / Q8         ss_cold   FAIL at 560.33 ns, then "time  512 of 512
                           step too small" at 2503.1 ns
WBLB7 / WBL8     tt        pass, DONE 3220.24 ns          512 of 512
WBLB7 / WBL8     ss_cold   pass, DONE 3220.33 ns          512 of 512
================ ========= ============================== ======================

The write-bitline bridge also passed the screen's March (``make
bridges-screen``, tt, VWL = VDD - 60 mV) and the access bench at all five
corners (``make bridges-access``). The line pulled low settles at 110 to
228 mV instead of 0 V, below every cell's write trip (253 mV or more for the
worst sample at 1.08 V), so every write succeeds, and 60 mV of underdrive
does not bring the trip down to it. Its only mark is about 100 uA of supply
current at tt during a write of equal neighbour bits, through the
neighbour's hold pull-up. No bench of the project catches it. A supply
measurement with the clock held high in a solid write would see it. A
mirrored array would need a column-stripe background; the shortest addition
(w S; r S, w ~S; r ~S with S = 0x5555) costs 64 cycles and a second data
output of the controller, since TD is broadcast. The March was not changed.

15 Schematics drawn from gate cells, not landed
===============================================

The periphery's schematics were redrawn from twelve gate cells with wires
(wl_driver, row_decoder and clock_gen from gate symbols, the leaf cells with
wires and their device and net names kept), on revision 98e32a1's circuits.
``netgen`` with the kit's setup matched every block, flattened through its
gate cells, against 98e32a1 in devices, sizes and connectivity, and the
access, write_hold, wl_supply and cell benches at tt gave the same figures
and the same iterations. The clean-clone ``.ci/run`` of that revision (6
cores) then met 37 of 38 rows and caught the four faults, but the March at
ss_cold stopped with "timestep too small" at 1201.43 ns, 1.33 ns after a fall
of CLK, with the same signature as 13.10 (a step of 1.25e-21 s, no node
named). The flattened netlist lists the same devices in another order, which
moves the simulation by nanovolts, and over the March's 70,000 iterations
that was enough to reach another such point. The run also showed that
signoff writes each gate cell into the netlist of every listed block that
uses it, so its decks defined inv_min, nand2_wl and inv_wl twice (ngspice
kept the first and warned). The drawings are kept out of this design, on the
branch work/draw, until the blocks built from gate cells are included by the
decks rather than listed, and the March passes at every corner on them.

Copies of the stopped deck run to 1215 ns passed the point with
``cshunt=1e-17`` (0.01 fF from every node to ground, 28,358 iterations), with
ngspice's default vntol and abstol (28,956) and with ``reltol=1.5e-3``
(28,837), while the copy as run stopped again at 1201.43 ns. A copy of the
fs_hot deck of 13.10 (1 ps bridges) with ``cshunt=1e-17`` also passed its
stop (37,142 iterations to 1800 ns, against 38,229 up to the stop without
it). ngspice's default vntol and abstol passed both stops as well (13.10).
These two settings are the candidates for the full-core decks, after the
five-corner comparison of 11.2 on every class; neither was taken in this
design.
