..
   ---------------------------------------------------------------------------
   datasheet.rst  -  novatestsram 16 x 16 8T SRAM macro datasheet
   ---------------------------------------------------------------------------

==================================================
novatestsram 16-word by 16-bit 8T SRAM macro
==================================================

1 Description
=============

novatestsram is a synchronous static memory of 16 words of 16 bits for the
IHP SG13G2 process, built from sg13_lv MOS devices only. It holds the
configuration and lookup tables of an optical-transceiver DSP. Each bit is a
read-decoupled 8T cell: a 6T storage cell written through complementary write
bitlines, and a two-transistor read stack on its own read wordline and
single-ended read bitline, so a read never disturbs the stored value. The
periphery is static: a row decoder with wordline drivers, a PMOS read-bitline
precharge, a skewed-inverter sense stage with an output latch and keeper, and
an NMOS write driver with data-steered hold pull-ups. A March C- controller
takes over the array through a test multiplexer when TEST_EN is high.

Every figure in this datasheet names the run that made it and says whether it
comes from the schematic, from the extracted column or from the model. The
full-core figures come from the whole core with the drawn and extracted column
in all 16 places and the rest of the core from its schematic netlists, with
the kit's junction areas and estimated wire loads. No margin is trimmed.

2 Block diagram
===============

One word is one row, so every access reads or writes all 16 bits of the
addressed row.

.. code-block:: text

          A[3:0] WE D[15:0]          TA[3:0] TWE TD  <-- march_ctrl
                |                         |
            +---v-------------------------v---+
  TEST_EN ->|  test_mux x 21                  |
            +---------------+-----------------+
                            |
  CLK -> clock_gen ---LCLK--> input_latch x 21 (transparent while CLK is low)
         |  PRE_N RCLK          |A_L           |WE_L        |D_L[15:0]
         |  WCLK PU_N     row_decoder          +-> clock_gen |
         |                     |SEL[15:0]                   |
         +------------> wl_driver x 16 --> RWL[15:0], WWL[15:0]
                            ^        |                      |
  VWL (WWL high level) -----+        |                      |
         +---------------------------v----------------------v----------+
         | array: 16 columns, each of                                   |
         |   16 bitcell on RBL, WBL, WBLB                               |
         |   rbl_precharge (PRE_N), write_driver (WCLK, PU_N, D_L)      |
         |   sense_latch (RCLK) --> Q                                   |
         +---------------------------------------------------------------+

  march_ctrl (CLK, TEST_EN, START, Q) --> DONE, FAIL, TA[3:0], TWE, TD

The blocks and their sources are listed below.

============== ======================================= ==============
Block          Source                                  Devices
============== ======================================= ==============
bitcell        cells/bitcell.sch                       8 MOS
rbl_precharge  cells/rbl_precharge.sch                 1 MOS
sense_latch    cells/sense_latch.sch                   15 MOS
write_driver   cells/write_driver.sch                  9 MOS
column         spice/column.spice, layout/column.tcl   153 MOS
test_mux       cells/test_mux.sch                      6 MOS
input_latch    cells/input_latch.sch                   12 MOS
wl_driver      cells/wl_driver.sch                     12 MOS
row_decoder    cells/row_decoder.sch                   88 MOS
clock_gen      cells/clock_gen.sch                     39 MOS
sram_core      spice/sram_core.spice                   3145 MOS
march_ctrl     rtl/march_ctrl.sv                       128 cells
============== ======================================= ==============

3 Pins
======

The pins of the macro are listed below. The array, the periphery and the
write wordlines have separate supplies so that their currents can be measured
apart and a tester can move VDDA or VWL alone in the screens of section 10.
All three are tied to the same supply in use.

============= ========= ==============================================================
Pin           Direction Function
============= ========= ==============================================================
CLK           in        clock
A[3:0]        in        word address, captured at the rise of CLK
WE            in        write enable, captured at the rise of CLK
D[15:0]       in        write data, captured at the rise of CLK
Q[15:0]       out       read data, valid from the largest clock to output (section 5.2)
                        and held until the next read
TEST_EN       in        1 gives the array to the March controller, 0 resets the controller
START         in        a rising edge while TEST_EN is high starts one March C- run
DONE          out       1 once a run has finished, until START rises again or TEST_EN falls
FAIL          out       1 if any read of the run miscompared, valid while DONE is 1
VDD           supply    periphery and controller, 1.08 to 1.32 V
VDDA          supply    array, tied to VDD; 250 mV in the retention screen
VWL           supply    write-wordline high level, tied to VDD; VDD - 60 mV in the underdrive screen
VSS           supply    ground
============= ========= ==============================================================

4 Operation
===========

While CLK is low the read bitlines are precharged, the write bitlines are held
high and the input latches are transparent. The rise of CLK closes the
latches. In a read (WE low) the read wordline of the addressed row rises, a
cell holding 0 discharges its read bitline, and the sense stage drives Q. The
output latch closes at the fall of CLK and holds Q through the next write
cycles until the next read. In a write (WE high) the write driver pulls one
write bitline of each column low while the write wordline is high, and a hold
pull-up steered by the data keeps the other at VDD. The write-bitline
restoring pull-ups turn on only after a replica of the write wordline has
fallen.

5 Timing
========

5.1 Applied timing
------------------

The timing that the benches apply is listed below. A figure outside it has not
been simulated.

======================== ========================================= ===================================
Parameter                Value                                     Checked by
======================== ========================================= ===================================
CLK period               20 ns (50 MHz)                            readback, all five corners
CLK high time            10 ns, and 50 ns for a read               long_high at fs_hot and ff_hot
CLK low time             10 ns                                     every full-core bench
A, WE, D change          at the fall of CLK (10 ns of set-up and   every full-core bench
                         hold at the rise)
A, WE, D early change    2 ns after the rise of CLK                write_hold, all five corners
Input edges              100 ps, through sg13g2_buf_2              every full-core bench
                         (CLK through sg13g2_buf_8)
Q load                   sg13g2_inv_1 and 10 fF                    every full-core bench
======================== ========================================= ===================================

5.2 Clock to output
-------------------

Clock to output is measured from CLK at half supply at the core pin to the
last Q bit entering its final 10 % band, over reads in both data directions
(bench access). The least clock to output is the time from CLK to the first
Q bit leaving the band of its previous level. Q is therefore not held from the
rise of CLK: the output latch opens while the read bitline is still
precharged, so a read of 0 after a read of 0 pulses Q high before it settles.
The longest such pulse is listed as well. Every band crossing, at both ends of
the pulse too, is interpolated between the time points on either side of it.
The figures below come from the whole run of
``signoff run signoff/novatestsram.toml`` in the clean-clone ``.ci/run`` of
revision aacf2d6, on the extracted column, with all eight cores busy.

================ ============== =============== ================== ==================
Corner           Clock to Q,    Clock to Q,     Longest Q pulse    CPU of the run
                 largest (ns)   least (ns)      of a read (ns)     (s)
================ ============== =============== ================== ==================
tt               1.211          0.386           0.830              145.5
ss_cold          1.989          0.602           1.429              145.5
ff_hot           0.894          0.290           0.595              136.2
sf_cold          1.633          0.479           1.152              144.2
fs_hot           1.563          0.505           1.042              133.4
================ ============== =============== ================== ==================

The limit on clock to output is 5.0 ns at ss_cold (row access_slow, met with
1.989 ns). The stretch goal of 3.5 ns at every corner is met as well. Q must be
taken as valid only from the largest clock to output on, and may change from
the least on: it is not held from the rise of CLK. The pulse appears when a
read of 0 follows a read of 0 (the access bench's opening read), because the
output latch opens while the read bitline is still precharged.

The plot below shows a write and a read of word 0 at tt, from the access
bench (``make access-plot``). The restoring pull-ups (PU_N) turn on after the
write wordline has fallen. In the read of 1, Q rises as the output latch
opens on the precharged read bitline, about 0.5 ns after CLK.

.. image:: access_tt.png

The ordering margins inside the core are listed below, from the same run. The
write-bitline pull-ups turn on after the write wordline has fallen, the
read-bitline precharge is off before the read wordline reaches half supply,
and the write bitline that is not pulled low stays near VDD while the write
wordline is high.

=============================== ============ ============ ============ ============ ============ ============
Figure                          Limit        tt           ss_cold      ff_hot       sf_cold      fs_hot
=============================== ============ ============ ============ ============ ============ ============
pull-ups after WWL (ps)         at least 100 1672         2250         1383         1790         2357
precharge before RWL (ps)       at least 0   276.5        393.8        219.9        335.9        362.9
undriven write bitline (% VDD)  at least 70  93.45        94.78        92.42        93.87        93.37
=============================== ============ ============ ============ ============ ============ ============

5.3 Set-up and hold
-------------------

A, WE and D are captured by latches that are transparent while CLK is low and
close at its rise. Every bench changes them at the fall of CLK, which gives
10 ns of set-up and 10 ns of hold, and write_hold moves them 2 ns after the
rise of a write at all five corners (64 of 64 bits right). The new data reach
the write drivers at least 2236 ps, and the new row select at least 2360 ps,
after the old write wordline has fallen (ff_hot, the least of five corners).
A set-up or hold shorter than that has not been simulated. The March
controller drives TA, TWE and TD from the fall of CLK as well, and in the March
runs the test pins settle at least 9.69 ns before and change no sooner than
10.1 ns after each rise of CLK.

6 Supply current
================

The supply current is the sum of the currents into VDD, VDDA and VWL,
averaged over the readback pattern (a checkerboard and its inverse written
and read at 50 MHz), and the standby current over 200 ns with the clock
stopped, the wordlines low and the precharge on. The figures below come from
the whole run of ``signoff run signoff/novatestsram.toml`` in ``.ci/run``,
with the extracted column. The specification sets 150 uA and
200 nA at tt. The readback bench runs at a reltol of 2e-3, which moves its
average current by at most 0.7 % against ngspice's default (section 11 of the
design notes), and the standby bench keeps the default.

======================= ============ ============ ============ ============ ============
Figure                  tt           ss_cold      ff_hot       sf_cold      fs_hot
======================= ============ ============ ============ ============ ============
active current (uA)     66.2         57.3         82.9         58.5         61.6
active, VDD (uA)        64.2         55.5         80.3         56.6         59.8
active, VDDA (uA)       0.84         0.75         1.21         0.90         0.71
active, VWL (uA)        1.14         1.01         1.40         1.03         1.04
standby current (nA)    23.1                      1838
standby, VDD (nA)       16.8                      1363
standby, VDDA (nA)      5.8                       396
standby, VWL (nA)       0.5                       80
======================= ============ ============ ============ ============ ============

Before VWL had a pin of its own the write-wordline drivers were fed from VDD.
The split leaves the totals unchanged: the whole run of revision 70d6635 gave
the same active current at every corner and the same standby currents, with
VDD then carrying what VWL carries now.

The standby current per bit at ff_hot is 7.18 nA, which misses the stretch
goal of 1 nA a bit. The cells draw 396 nA of it from VDDA and more through
their bitlines, against a floor of 3.12 nA a bit for a read-decoupled 8T
cell of the kit's narrowest devices with its write bitlines held (design
notes 13.1 and 13.2). Three attempts were measured on the whole core with
the extracted column. They are listed below, array and periphery apart; the
first two together are this design, and the third was not taken.

============================== ========= ========= ========= ========= =========
Standby at ff_hot (nA)         Total     Array     VDD       VWL       Per bit
============================== ========= ========= ========= ========= =========
before the attempts            2978      912       1734      332       11.63
longer periphery PMOS alone    2354      912       1363      80        9.20
cell pull-downs 0.30 um alone  2462      396       1734      332       9.62
both of them, this design      1838      396       1363      80        7.18
write bitlines released        2863      912       1619      332       11.18
============================== ========= ========= ========= ========= =========

Before the attempts the standby current at tt was 34.2 nA against 23.1 nA
now, access at ss_cold 1.840 ns against 1.989 ns and the active current at
tt 61.8 uA against 66.2 uA.

7 Bit cell margins
==================

The hold margin is the butterfly static noise margin with both wordlines low,
and the write margin is the highest write-bitline low level that still flips
the cell with the write wordline at supply, the lower of the write-0 and
write-1 trips. Both are measured on the bit cell's schematic at 1.08 V, with
50 fixed-seed mismatch samples at each corner (bench cell, the whole run of
``signoff run signoff/novatestsram.toml`` in ``.ci/run``). The table gives the
worst sample, the mean and the standard deviation.

========= ================ ============= ============== ================= ============= ==============
Corner    Hold worst (mV)  Hold mean     Hold sigma     Write worst (mV)  Write mean    Write sigma
========= ================ ============= ============== ================= ============= ==============
tt        411.3            427.9         7.6            369.0             415.2         21.6
ss_cold   466.3            479.7         6.4            286.9             334.2         22.1
ff_hot    341.1            360.7         8.4            459.7             506.8         22.0
sf_cold   442.6            459.2         6.6            290.1             336.9         21.8
fs_hot    351.5            371.8         8.5            455.4             501.8         21.6
========= ================ ============= ============== ================= ============= ==============

The specification sets at least 150 mV of hold margin and at least 200 mV of
write margin for the worst sample. The read of the 8T cell does not reach the
storage nodes, so no read margin is specified.

8 Test mode
===========

8.1 Sequence
------------

TEST_EN high hands address, write enable and data to the March controller
through the test multiplexers (21 transistor-level 2:1 multiplexers in the
core). The controller runs March C- over the 16 words with solid data, one
operation a cycle, because TD is broadcast to all 16 data bits. Every read
compares all 16 bits of Q with the expected word.

========= ========== ================ ============
Element   Direction  Operations       Cycles
========= ========== ================ ============
1         up         w0               16
2         up         r0, w1           32
3         up         r1, w0           32
4         down       r0, w1           32
5         down       r1, w0           32
6         up         r0               16
Total                                 160
========= ========== ================ ============

8.2 Pin timing
--------------

Every register of the controller is clocked on the fall of CLK. START is
sampled at the fall: the fall that first sees START high, after a fall that
saw it low, clears DONE and FAIL and launches the first operation. The
controller launches TA, TWE and TD on the fall, the core captures them at the
next rise, and the controller compares Q at the following fall, where the
output latch still holds the word, and launches the next operation there.
DONE rises at the fall that makes the last compare, exactly 160 CLK cycles
after the fall that sampled START. FAIL rises at the fall that finds the first
miscompare and stays high until the next run. Both are valid while DONE is
high.

======================== ===============================================================
Event                    Behaviour
======================== ===============================================================
START rises, TEST_EN 1   at the next fall: DONE and FAIL cleared, first operation launched
START rises during a run the run starts again from the first operation
START rises after DONE   DONE clears at the next fall and a new run starts
START high as TEST_EN    nothing starts. START must be seen low at one fall first
rises
TEST_EN low              asynchronous reset: DONE, FAIL, TA, TWE and TD low, the array
                         back on A, WE and D
======================== ===============================================================

START and TEST_EN are timed as tester inputs that change at the rise of CLK
and settle within 4 ns. DONE and FAIL are timed for a strobe at the rise of
CLK with 1 ns of set-up and hold. The controller's own figures are listed
below.

========================================= ========== ============================================
Figure                                    Value      Run
========================================= ========== ============================================
cases whose outcome was wrong             0 of 30    Verilator bench on a behavioural core
                                                     (``make march-rtl``): clean run, 18 faults,
                                                     start and reset cases
outputs unknown after reset               0 of 8     Icarus reset test (``make march-reset``)
routing and antenna violations            0          stock OpenROAD flow (``flow/run.sh``)
worst setup slack, slow and fast, 5 %     3.864 ns   slow corner, Q to FAIL, against the fall
derate
worst hold slack, slow and fast, 5 %      0.131 ns   fast corner, DONE register
derate
cells after synthesis                     128        14 flip-flops
========================================= ========== ============================================

The faults of the behavioural core are stuck-at 0 and 1, rising and falling
transition faults, an address that aliases a lower and a higher word, and
inversion and idempotent coupling faults between two words with the aggressor
below and above the victim. Every one of them sets FAIL.

8.3 March on the transistor core
--------------------------------

The March bench runs the controller, compiled by Verilator for ngspice's
d_cosim, against the whole transistor core with the extracted column at every
corner, at a 50 MHz test clock. TA, TWE and TD reach the core through kit
buffers, and Q is loaded by a kit inverter and 10 fF. The bench prints pass
(1 only when DONE rose after 160 operations, 80 of them writes, and FAIL
stayed low), the operation count and the time at which DONE rose.

The figures below come from the whole run of ``signoff run
signoff/novatestsram.toml`` in ``.ci/run``, with the extracted column.

========= ====== ============ ============= ============== ============== =========
Corner    pass   Operations   DONE (ns)     Pin set-up     Pin hold       CPU (s)
                                            least (ns)     least (ns)
========= ====== ============ ============= ============== ============== =========
tt        1      160          3220.26       9.780          10.15          1243
ss_cold   1      160          3220.33       9.695          10.20          1431
ff_hot    1      160          3220.22       9.822          10.13          1250
sf_cold   1      160          3220.30       9.747          10.17          1277
fs_hot    1      160          3220.30       9.712          10.16          1258
========= ====== ============ ============= ============== ============== =========

START rises 12 ns into the run and is sampled by the CLK fall at 20 ns, so
DONE rises 160 cycles (3200 ns) later. The pin set-up and hold are the least
times from the last edge of TA, TWE or TD to a rise of CLK, and from a rise
to the next edge, at the core's pins.

A copy of the bench with the storage node of word 9, bit 5 held at ground
(``make march-fail``, outside CI, at tt) reported pass 0. FAIL rose at
1360.24 ns, the fall that compares the first read of 1 from that word.

8.4 Coverage of neighbour bridges
---------------------------------

The 16 columns are placed unmirrored, so across every column boundary the
WBLB of bit k faces the WBL of bit k+1 (0.18 um apart on Metal1, 0.21 um on
Activ, 0.25 um on Metal2 and 0.41 um on Metal3 along the whole column), and
the QB of bit k faces the Q of bit k+1 (1.41 um on Activ, 1.55 um on Metal1).
With solid data both pairs hold opposite levels, the storage nodes through
every element and the write bitlines in every write, so the March exercises
both. A 1 kohm bridge between QB of bit 7 and Q of bit 8 in word 5 made FAIL
rise at 560.24 ns at tt, the first read of that word, on the design before
the leakage attempts (the bridge runs were not repeated on this one). A 100 ohm bridge
between the facing write bitlines is exercised but not detected: the
bitline pulled low settles at 110 to 228 mV instead of 0 V, and every write
still succeeds at all five corners, in the screen's March as well. Such a
bridge draws about 100 uA at tt during a write of equal neighbour bits, which
a supply measurement with the clock held high in a solid write can see.

Nets that face a like-named net of the neighbour (D, the write driver's data
complement, RBL and the sense latch's node, 0.61 to 0.71 um apart on GatPoly)
hold opposite levels only when neighbour bits differ. Solid data never gives
that, so the March leaves them unexercised, while the readback pattern
exercises them. The March's coverage of the bit cell's pairs rests on the
unmirrored placement. In a mirrored array WBL would face WBL and Q face Q,
solid data would leave every facing pair at equal levels, and the March
would need a column-stripe data background (design notes, section 14).

9 Read-access model and shmoo
=============================

9.1 Model
---------

The read access time is modelled as

.. code-block:: text

   t_access = t_wl + C_rbl (V_pre - V_trip) / (I_read - I_leak15) + t_out

where t_wl is the clock path from CLK to the read wordline at half supply,
C_rbl the read-bitline capacitance, V_pre the precharge level, V_trip the
sense trip, I_read the read stack's current, I_leak15 the leakage of the 15
unselected cells holding 0, and t_out the sense and output delay. A read of 1
fails when the leakage of 16 cells over the longest CLK high time (50 ns)
lowers the read bitline by V_pre - V_trip less three sigma of V_trip. The
keeper is left out of that check, so it is a bound.

The model command (``python3 -m model.bench``, bench model) takes every
parameter from block runs at the corner it is given. I_read and I_leak15 come
from the bit cell's schematic, V_trip and its spread from 16 fixed-seed
mismatch samples of the sense latch, C_rbl from two known currents (20 and
40 uA) discharging RBL in the extracted column, whose difference cancels the
keeper and the leakage, t_wl from CLK through clock_gen to a wordline driver
with the array's load, and t_out from a read of 0 in the extracted column. In
the same command a three-cycle full-core run with the extracted column gives
the simulated access time that the model is compared with. The figures below
come from the whole run of ``signoff run signoff/novatestsram.toml`` in
``.ci/run``.

================================ ========== ========== ========== ========== ==========
Figure                           tt         ss_cold    ff_hot     sf_cold    fs_hot
================================ ========== ========== ========== ========== ==========
I_read (uA), schematic           79.72      43.44      113.0      48.94      59.73
I_leak15 (nA), schematic         0.122      0.0006     20.65      0.0013     8.04
V_trip (mV), schematic           641        536        777        585        548
V_trip sigma (mV), 16 samples    5.6        6.1        5.7        6.0        5.5
C_rbl (fF), extracted column     36.84      36.78      37.06      36.79      36.86
t_wl (ns), model term            0.407      0.578      0.326      0.494      0.525
bitline term (ns), model         0.258      0.461      0.178      0.372      0.328
t_out (ns), extracted column     0.429      0.764      0.303      0.591      0.535
model access (ns)                1.094      1.803      0.807      1.458      1.388
full-core access (ns)            1.211      1.989      0.894      1.633      1.563
error (%)                        9.7        9.4        9.8        10.7       11.2
================================ ========== ========== ========== ========== ==========

The extraction holds 29.48 fF of wiring on RBL, and the simulated 36.8 fF
adds the junction and gate loads that stay inside the MOS models. The model
is 9 to 11 % fast at every corner, within the 15 % of row model_access, mostly
because its bitline term is short: I_read is taken with RWL and RBL at full
supply, while in a read the wordline is still rising and RBL is falling, and
the keeper works against the read. The full-core run keeps the 1 ns largest
step of the access bench, so its access time equals that bench's. Before the
leakage attempts, a 30 ps largest step at fs_hot gave 1.298 ns in place of
1.382 ns, against which the model's error was about 6 %.

9.2 Shmoo
---------

The shmoo and the transistor checks of this section were run on the design
before the leakage attempts of design notes section 13 (revision 70d6635 and
the revisions named below) and were not rerun. Its longer periphery PMOS make
access at ss_cold 8 % longer on the transistors (1.989 against 1.840 ns), so
each edge below may lie one step higher on this design.

``make shmoo`` (outside CI) runs the model's block benches over supply and
temperature at each process corner, with the corner's passives, and draws the
pass region: access within 5.0 ns and a read of 1 that survives 50 ns of CLK
high. The supply runs from 0.65 V to 1.4 V, in 50 mV steps up to 0.9 V and at
1.0, 1.2 and 1.4 V, and the temperature from -40 to 125 C. The 225 block runs
took 50.6 CPU minutes (27 minutes at two at a time), and the six access runs
below took 79 to 105 s of ngspice CPU each. At 0.6 V the block runs fail on
the simulator, so the axis stops at 0.65 V. The plot and the tables below were
first drawn by ``python3 -m model.shmoo --reuse`` from runs made by an earlier
revision of the script. ``python3 -m model.shmoo --jobs 6`` (the command of
``make shmoo`` with six runs at a time) was then run end to end on revision
70d6635 and gave the same two tables, with the grid's 225 block runs taking
44.4 CPU minutes.

.. image:: shmoo.png

Every process corner fails at the foot of the grid (ff only at -40 and 0 C),
and only on access time. The read of 1 holds at all 225 points. The largest
leakage droop is 58.7 mV against a margin of 535 mV (ff, 1.4 V, 125 C), and
the least margin left over the droop is 260 mV (ff, 0.65 V, 125 C). Near the
edge the macro is slowest when cold, so each edge lies highest at -40 C. Four
cold points at 0.65 V (grey) read no 0 within the read bench's 16 ns and count
as failing. The table below gives the lowest supply from which every point of
the model's grid passes, up to 1.4 V. The failing supply is the next step
down. At ff from 40 C up the edge lies below 0.65 V.

========= ========= ========= ========= ========= =========
Process   -40 C     0 C       40 C      85 C      125 C
========= ========= ========= ========= ========= =========
tt        0.80 V    0.75 V    0.75 V    0.70 V    0.70 V
ss        0.85 V    0.85 V    0.85 V    0.80 V    0.80 V
ff        0.70 V    0.70 V    0.65 V    0.65 V    0.65 V
sf        0.80 V    0.80 V    0.75 V    0.75 V    0.70 V
fs        0.75 V    0.75 V    0.75 V    0.70 V    0.70 V
========= ========= ========= ========= ========= =========

The edge was checked at -40 C on the transistor core (the extracted column in
all 16 places, the rest from its schematic) with the access bench, ``signoff
sim signoff/novatestsram.toml access --corner ss_cold --at vdd=0.8,0.85,0.9
--at temp=-40`` and the same at ff_hot with ``vdd=0.65,0.7,0.75``. The
first two supplies of each corner lie just outside and just inside the
model's edge, and the third one step above. The table gives the model's
access from its grid run beside the bench's clock to output. Every run read
all 48 checked bits right, so the transistors too fail on access time only.

========= ========= ============ ======= ================== ============ =========
Process   VDD       Model (ns)   Model   Transistors (ns)   Transistors  Error
========= ========= ============ ======= ================== ============ =========
ss        0.80 V    6.424        fail    7.421              fail         13.4 %
ss        0.85 V    4.572        pass    5.233              fail         12.6 %
ss        0.90 V    3.437        pass    3.858              pass         10.9 %
ff        0.65 V    6.188        fail    7.355              fail         15.9 %
ff        0.70 V    4.320        pass    5.047              fail         14.4 %
ff        0.75 V    3.196        pass    3.729              pass         14.3 %
========= ========= ============ ======= ================== ============ =========

The model and the transistors disagree on the side of the edge at ss, 0.85 V
and at ff, 0.70 V. The model passes both, and the transistors miss 5.0 ns by
0.233 ns and 0.047 ns. The model is 11 to 16 % fast at these points, against
8 to 12 % at the five corners on that design, for the same reasons: its read
current is taken with RWL and RBL at full supply, and the keeper, which works
against the read, is left out of the bitline term. The keeper's share grows
as the supply falls. At ss and -40 C the block runs give it as 5.3 % of the
read current at 1.4 V and 12.2 % at 0.8 V (rbl_other_ua over
read_current_ua). Interpolated on a log scale between the points, the 5.0 ns
crossing lies at 0.837 V in the model and 0.857 V on the transistors at ss,
and at 0.680 V and 0.702 V at ff, so the model's edge is 20 to 22 mV low. On
the transistors the lowest passing supply of the grid at -40 C is 0.90 V at
ss and 0.75 V at ff, one step above the model's.

At the four corners of the ss plane from 1.0 to 1.4 V the model was compared
with the access bench (``signoff sim signoff/novatestsram.toml access
--corner ss_cold --at vdd=1.0,1.4 --at temp=-40,125``), which gave the same
figures as the model command's own full-core run at those points. The grid
above gives the same model figures.

========= ========= ============ ================== =========
VDD       Temp      Model (ns)   Transistors (ns)   Error
========= ========= ============ ================== =========
1.0 V     -40 C     2.186        2.500              12.6 %
1.0 V     125 C     1.965        2.177              9.7 %
1.4 V     -40 C     0.813        0.887              8.4 %
1.4 V     125 C     0.927        1.016              8.8 %
========= ========= ============ ================== =========

Outside 1.08 to 1.32 V and -40 to 105 C the macro is not specified. The shmoo
shows the margin that the read path keeps there: on the transistors the ss
corner reads within 5.0 ns down to 0.9 V at -40 C.

10 Screens
==========

Two supplies let a tester move part of the macro alone and fail parts that
would pass the March at nominal levels: VWL sets the high level of the write
wordlines (the underdrive screen), and VDDA feeds the array alone (the
retention screen). Both are tied to VDD in use. The figures of this section
are taken at VDD = 1.08 V, where the write margin is defined, except those
of VWL above VDD, which are taken at each corner's own supply.

10.1 VWL range and power-up
---------------------------

The write-wordline driver's PMOS takes its source from VWL and keeps its
n-well on VDD, and the NAND before it runs from VDD. VWL must stay at or
below VDD and must not rise before VDD. With VDD down and VWL up, every
driver input sits low and every write wordline follows VWL, and a VWL above
VDD forward-biases the drivers' source junctions. The figures below come
from the bench wl_supply, a driver with the 16 cells and 30 fF of one row,
on the schematics, in the whole run of ``signoff run
signoff/novatestsram.toml`` in ``.ci/run``.

======================================================== ====== ======= ====== ======= ======
Figure                                                   tt     ss_cold ff_hot sf_cold fs_hot
======================================================== ====== ======= ====== ======= ======
WCLK to selected WWL at 90 % of VWL = VDD - 60 mV (ps)   379    440     332    359     409
highest unselected WWL, VWL = VDD + 0.1 V (mV)           1.69   1.12    3.67   1.34    2.74
current into VWL, VDD + 0.1 V, one driver idle (nA)      2.5    1.1     83     1.3     13.2
======================================================== ====== ======= ====== ======= ======

Rows wl_screen_rise (at most 1000 ps) and wl_over_vdd (at most 50 mV) hold
these at every corner, and row wl_screen_level holds the selected write
wordline within 10 mV of VWL at the end of the write window (0.004 mV or
less at every corner). The write window of the macro is the 10 ns CLK-high
phase, so the underdriven wordline reaches its level well inside it.

10.2 Underdrive screen level
----------------------------

In the underdrive screen the tester runs the March with VWL = VDD - 60 mV.
The level was found from two boundary cells made at each corner: the bit cell
with a test PMOS (length 0.40 um) in parallel with its Q-side pull-up, whose
width a search sets so that the cell's write margin at 1.08 V is 200 mV
(the specification's limit) or 100 mV (the weak-cell threshold). The screen
must still write the first (no overkill) and must fail the second (catch). A
cell counts as written when it flips with its write bitline pulled low by the
column's own write driver, because the driver's two series NMOS let the
bitline rise under a boundary cell's current (at tt to 102.9 mV under the
100 mV cell and to 73.5 mV under the 200 mV cell, just before each flips).
With an ideal bitline at 0 V the window edges would lie 61 to 109 mV higher,
and the middle of that window overkills the 200 mV cell on the whole core
(design notes section 12.2).

The table below gives the window edges of bench screen_cell (``signoff sim
signoff/novatestsram.toml screen_cell --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.08``, bit cell and write driver
from their schematics, no mismatch). A negative catch edge means that the
100 mV cell is not written even at VWL = VDD.

========= ============= ============= ============= ================== ==================
Corner    200 mV cell   100 mV cell   Catch edge    No-overkill edge   Ideal bitline
          width (um)    width (um)    (mV)          (mV)               window (mV)
========= ============= ============= ============= ================== ==================
tt        1.179         2.172         -6.2          104.3              76.3 to 168.3
ss_cold   0.636         1.477         15.3          127.3              76.8 to 170.3
ff_hot    1.631         2.589         -33.2         74.8               76.3 to 166.3
sf_cold   0.579         1.321         9.8           124.3              78.8 to 173.8
fs_hot    1.878         3.024         -27.2         79.8               74.3 to 162.8
========= ============= ============= ============= ================== ==================

The five corners share a window of 15.3 to 74.8 mV, and the screen level of
60 mV leaves 45 mV to the catch edge (ss_cold) and 15 mV to the no-overkill
edge (ff_hot). With the cell's pull-downs at 0.80 um, before the leakage
attempts, the window was 19.8 to 98.8 mV; the narrower pull-down makes the
write easier, so the boundary cells need wider test devices and the edges
move down. Rows screen_no_overkill and screen_catch hold the two verdicts
at every corner. At tt, ff_hot and fs_hot the normal March already fails the
100 mV cell, so the screen adds its catch at the cold corners.

10.3 Write margin against the wordline level
--------------------------------------------

The write margin falls by about 1 mV for each millivolt that the write
wordline is lowered. The table below gives the worst sample and the mean of
50 fixed-seed mismatch samples at each corner (bench cell at 1.08 V, write
bitline an ideal source as in the specification's definition, the sweep
carried 108 mV below ground so that a margin below zero stays defined).

========= ============== ============== ============== ============== ==============
Corner    dV = 0 (mV)    50 mV          100 mV         150 mV         200 mV
========= ============== ============== ============== ============== ==============
tt        369.0 / 415.2  316.7 / 363.9  267.0 / 312.8  215.2 / 261.9  165.5 / 211.4
ss_cold   286.9 / 334.2  234.6 / 281.3  182.7 / 228.8  128.8 / 176.4  76.9 / 124.5
ff_hot    459.7 / 506.8  407.5 / 454.1  355.7 / 402.5  306.0 / 351.6  256.3 / 301.6
sf_cold   290.1 / 336.9  238.9 / 284.9  187.1 / 233.0  135.3 / 181.3  83.4 / 130.2
fs_hot    455.4 / 501.8  403.1 / 450.1  353.4 / 398.8  301.6 / 348.1  251.9 / 297.9
========= ============== ============== ============== ============== ==============

The standard deviation is 20.8 to 22.1 mV at every corner and level. No
sample comes near either boundary cell: at the screen level the worst sample
at ss_cold keeps about 224 mV of margin to an ideal bitline (interpolated
between 50 and 100 mV).

10.4 Underdrive screen on the whole core
----------------------------------------

Bench screen_core runs the screen on the whole core with the extracted column
at 1.08 V. It finds both boundary cells at the corner by the same search, and
places them by hierarchical node names (test inputs in ``tests/cases/``): the
100 mV cell as bit 7 of word 5 and the 200 mV cell as bit 3 of word 12. Words
5, 9 (healthy) and 12 start at 0xAAAA and are written 0x5555 with
VWL = VDD - 60 mV, so every bit flips and both boundary cells are written
from 1 to 0 against their test devices. The three words are read with VWL
back at VDD. Word 5 is then written and read once more at VWL = VDD, which
shows what the normal mode alone does with the 100 mV cell. The table gives
the figures of bench screen_core in the whole run of ``signoff run
signoff/novatestsram.toml`` in ``.ci/run``.

========================================== ====== ======= ====== ======= ======
Figure                                     tt     ss_cold ff_hot sf_cold fs_hot
========================================== ====== ======= ====== ======= ======
healthy word, bits right of 16             16     16      16     16      16
100 mV cell caught by the screen           1      1       1      1       1
200 mV cell written by the screen          1      1       1      1       1
other bits of both words right, of 30      30     30      30     30      30
100 mV cell written at VWL = VDD           0      1       0      1       0
write wordline in the screen's write (mV)  1031   1029    1032   1028    1032
CPU of the run (s)                         107    126     96     107     97
========================================== ====== ======= ====== ======= ======

Rows screen_core_healthy, screen_core_no_overkill, screen_core_catch and
screen_core_level hold these at every corner. Every verdict agrees with the
DC edges of section 10.2.

10.5 March in screen mode
-------------------------

``make screen`` runs the March C- controller on the transistor core at tt and
1.08 V with VWL held at VDD - 60 mV through the whole run, at the timing
class's step control, once on the healthy core and once with the 100 mV
boundary cell as bit 7 of word 5 (the search of section 10.2 at tt gives it a
test device of 2.172 um). The results are given below. The CPU times were
measured on a machine loaded with other runs. On the design before the
leakage attempts (test device 1.346 um) the same runs gave the same verdicts,
with FAIL rising at 2040.27 ns.

=============== ======== ================ =========================================== =========
Core            Result   DONE             FAIL                                        CPU
=============== ======== ================ =========================================== =========
healthy         pass     3220.28 ns, 160  stayed low                                  1744 s
                         operations
100 mV cell     FAIL     3220.28 ns, 160  rose at 2040.28 ns, at the read of word 5   1747 s
                         operations       in the fourth element (down r0, w1)
=============== ======== ================ =========================================== =========

The March starts from a checkerboard, so word 5 holds 0 in bit 7. The first
element writes 0 and the second writes 1, which the test device helps. The
third element's write of 0 is the one the boundary cell cannot take, and the
fourth element's read of 0 finds the 1 that it kept.

10.6 Retention voltage
----------------------

In the retention screen the tester lowers VDDA alone to 250 mV for the hold
time while the periphery stays at VDD, then restores VDDA and reads every
word. The periphery then holds WBL, WBLB and RBL at VDD with both wordlines
low, which raises the drain voltage of the off pass gates and of the read
stack by the difference, so the retention voltage is measured that way. It is
the lowest VDDA at which the butterfly hold margin stays above zero (bench
cell at 1.08 V, bitlines at 1.08 V, VDDA stepped by 10 mV from 250 mV down,
50 fixed-seed mismatch samples). The table gives the worst sample and the
mean.

========= ======================== ================================
Corner    Retention voltage (mV)   Hold margin at VDDA = 250 mV (mV)
========= ======================== ================================
tt        119.1 / 88.0             68.7 / 81.3
ss_cold   137.7 / 92.2             67.4 / 87.9
ff_hot    139.9 / 104.7            56.9 / 71.3
sf_cold   169.8 / 115.1            40.4 / 66.9
fs_hot    174.5 / 147.7            44.0 / 52.4
========= ======================== ================================

Row retention holds the worst sample at or below 225 mV, 0.9 of the screen
level, at every corner. On the whole core at fs_hot (bench retention,
``signoff sim signoff/novatestsram.toml retention --corner fs_hot``) VDDA
falls to 250 mV in 10 ns after a first read, stays there 1 us with the clock
stopped, and returns in 10 ns. All 16 words, which started as a
checkerboard, read back right 50 ns later (256 of 256 bits, row
retention_core).

10.7 Screen window over supply and temperature
----------------------------------------------

The model (``model/screen.py``) fits the nominal cell's write margin against
the underdrive, WM(dV) = WM0 - k1 dV - k2 dV^2, and the write bitline's level
under the pass gate's current with the column's write driver pulling it low,
VB(dV) = VB0 - g1 dV - g2 dV^2, from block runs of the bit cell and the write
driver at each point (Q held at 0.7 VDD for the second, where the boundary
cells stand just before they flip). A boundary cell of margin M is taken to
follow the nominal curve shifted by M - WM0, and it is written while that
margin exceeds VB. ``make screen-window`` runs the block bench over the
shmoo's grid and 1.08 V at the five processes (250 runs, 13 CPU minutes) and
draws the plot below: the macro's window through the driver on top, and the
cell's own window with WBL at 0 V, lighter, below.

.. image:: screen_window.png

The model, its plot and the table below were run on the design before the
leakage attempts (cell pull-downs 0.80 um) and were not rerun. On this
design the transistors' window at 1.08 V is 15.3 to 74.8 mV (section 10.2)
against 19.8 to 98.8 mV then, so every edge below lies lower now, the
no-overkill edge by up to 24 mV. The model is checked on transistors at two
points by bench screen_cell (ss_cold and ff_hot at 1.08 V), and at the other
corners against the same bench's figures of that design. It errs high at every corner, because the
boundary cells lose margin a little faster than the nominal cell. Its WBL at
the transistors' edges lies within 2.4 mV of theirs.

========= ================== ================== ==================== ====================
Corner    Catch, model (mV)  Catch, transistors No overkill, model   No overkill,
                                                                     transistors
========= ================== ================== ==================== ====================
tt        1.8                -7.2               141.8                128.8
ss_cold   28.9               19.8               162.3                151.3
ff_hot    -36.8              -43.2              112.6                98.8
sf_cold   19.3               12.3               155.6                145.8
fs_hot    -22.5              -39.7              123.8                105.3
========= ================== ================== ==================== ====================

At 1.08 V the model's window common to every process and temperature of the
grid runs from 28.9 mV (ss) to 109.3 mV (ff), and holds the 60 mV level. A
window exists from 0.85 V (tt), 0.9 V (ss, sf) and 0.75 V (ff, fs) up to
1.4 V. The 60 mV level leaves it at ff and fs at 1.4 V, where the 200 mV cell
stops being written at 40.6 and 58.2 mV, and at fs at 0.75 V, where the
catch edge rises to 61.9 mV, so the screen is specified at 1.08 V only. Below
dV = 0 the margin curve is extrapolated; at 1.08 V it stays within 3 mV of
simulated trips down to -100 mV, and at 1.4 V and 125 C it runs up to 18 mV
high at -150 mV.

10.8 What the screens do not catch
----------------------------------

The screens stress the write and the hold. A read stack that is weak, through
a defect or far out in its mismatch tail, is caught by neither, and by the
March only once it misreads. The read of the 8T cell leaves a wide margin
against it. At ss_cold the model (bench model, parameters from block runs of
the bit cell, the sense latch and the extracted column) gives 43.4 uA of read
current and 0.46 ns of the 1.80 ns access for the read bitline. The read
current may fall to 5.5 uA (13 % of nominal) before the access reaches the
specification's 5.0 ns, and to 2.3 uA (5 %) before a read misses the 10 ns
CLK-high phase at 50 MHz. The model's access runs 9.4 % fast against the
transistors at this corner (row model_access), which these fractions do not
correct. Bridges between nets that hold the same level are not screened
either, as the March's solid backgrounds leave them unexercised.

11 Column layout
================

One bit column is drawn in Magic by ``layout/column.tcl``: 16 bit cells over
the read-bitline precharge, the sense latch and the write driver. It is
3.51 um wide and 89.675 um tall, with a bit cell of 3.51 um by 4.56 um and
16.715 um of periphery. The write bitlines and the read bitline run on Metal3
in the order WBL, VSS, RBL, VDDA, WBLB, so no read bitline runs beside another
once columns abut. ``signoff/column.toml`` finds no DRC error in the kit's
KLayout deck and an LVS match, and its extraction gives 120 fF of wiring, of
which 29.5 fF is on RBL. The plot below is made by ``make layout-png`` (the
column is cut into four pieces, the periphery and rows 0 and 1 on the left).

.. image:: column_layout.png

12 Corners
==========

The corners below are those of every row. The res, cap and hbt columns name
the kit's corners of its passive and bipolar models, which the macro does not
use apart from its estimated wire loads.

========= ======= ======= ======= ==============
Corner    MOS     VDD     Temp    res, cap, hbt
========= ======= ======= ======= ==============
tt        tt      1.20 V  27 C    typical
ss_cold   ss      1.08 V  -40 C   wcs
ff_hot    ff      1.32 V  105 C   bcs
sf_cold   sf      1.08 V  -40 C   typical
fs_hot    fs      1.08 V  105 C   typical
========= ======= ======= ======= ==============
