# novatestsram

novatestsram is a 16-word by 16-bit static memory macro for the IHP SG13G2
open PDK, built from read-decoupled 8T cells and sg13_lv MOS devices only. It
holds the configuration and lookup tables of an optical-transceiver DSP chip.
A two-transistor read stack on its own read wordline and single-ended read
bitline keeps reads away from the storage nodes, so the cell is sized for hold
and write alone. The periphery is plain: a static row decoder with wordline
drivers, PMOS read-bitline precharge, a skewed-inverter sense stage with an
output latch and keeper, and an NMOS write driver on complementary write
bitlines. Every margin is untrimmed and measured on transistors. A March C-
controller in SystemVerilog tests the array through the core's test pins, and
a Python model of the read path predicts the access time over supply,
temperature and process. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

One word is one row, so every access reads or writes all 16 bits of the
addressed row. The macro is synchronous to CLK. While CLK is low the read
bitlines are precharged, the write bitlines are held high and the input
latches are transparent. While CLK is high the selected row's read or write
wordline is driven.

```
        A[3:0] WE D[15:0]          TA[3:0] TWE TD
              |                         |
          +---v-------------------------v---+
TEST_EN ->|  test_mux x 21                  |
          +---------------+-----------------+
                          |
CLK -> clock_gen ---LCLK--> input_latch x 21 (transparent while LCLK is low)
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
```

The table below lists the blocks and where each is kept.

| Block         | Source                         | Devices |
|---------------|--------------------------------|---------|
| bitcell       | cells/bitcell.sch              | 8       |
| rbl_precharge | cells/rbl_precharge.sch        | 1       |
| sense_latch   | cells/sense_latch.sch          | 15      |
| write_driver  | cells/write_driver.sch         | 9       |
| test_mux      | cells/test_mux.sch (generated) | 6       |
| input_latch   | cells/input_latch.sch (generated) | 12   |
| wl_driver     | cells/wl_driver.sch (generated)   | 12   |
| row_decoder   | cells/row_decoder.sch (generated) | 88   |
| clock_gen     | cells/clock_gen.sch (generated)   | 39   |
| column        | spice/column.spice (generated), drawn by layout/column.tcl | 16 cells and 3 column blocks, 153 |
| array         | spice/array.spice (generated)  | 16 columns |
| sram_core     | spice/sram_core.spice          | 3145 MOS devices in all |
| march_ctrl    | rtl/march_ctrl.sv              | 128 cells after synthesis |

Junction areas reach the netlist as the kit computes them from w when as is
left at 0: AS = AD = w x 0.34 um and PS = PD = 2 (w + 0.34 um), which ngspice
shows for the cell's pull-down (w 0.30 um, AS 0.102 um2). The drawn cell will
share diffusion, so the schematic's bitline junction load is an overestimate.

The generated schematics come from `cells/periphery.py`, the column and array
netlists from `spice/generate.py` and the full-core decks from
`benches/generate.py`. A test fails when a committed file differs from its
generator's output.

The write driver pulls one write bitline low through a shared enable foot.
PU_N holds both restoring pull-ups off from the wordline's rise until a
replica of the write wordline has fallen, and a hold pull-up gated by the
write data keeps the other bitline at VDD through the write, so the cell is
written with the opposite bitline at VDD, as the write margin is measured.
The replica wordline in `clock_gen` is loaded by an sg13_lv NMOS gate
capacitor of 4.5 um by 1.0 um.

## 1.1 Column layout

One bit column is drawn in Magic by `layout/column.tcl` (16 bit cells over
the read-bitline precharge, the sense latch and the write driver, each its own
cell) and signed off by `signoff/column.toml`: zero errors in the kit's
KLayout DRC deck, an LVS match against `spice/column.spice`, and the column
bench on the extracted netlist. Every full-core bench simulates that
extraction in all 16 columns. The figure below was made by `make layout-png`
from the GDS that `make gds` writes (the column is cut into four pieces, the
periphery and rows 0 and 1 on the left).

![column layout](doc/column_layout.png)

The column is 3.51 um wide and 89.675 um tall, with a bit cell of 3.51 um by
4.56 um and 16.715 um of periphery. Every gate of the bit cell runs in one
direction, and its two write halves are mirror images. The write bitlines and
the read bitline run on Metal3 in the order WBL, VSS, RBL, VDDA, WBLB, so
once columns abut no read bitline runs beside another (the nearest is one
pitch away, with the column's WBLB and its neighbour's WBL between them).
Every cell carries a substrate tie and an NWell tie to VDDA, and the
periphery has an NWell of its own on VDD. The extraction gives 120 fF of
wiring, of which 29.5 fF is on RBL, 17.8 fF on WBL and 15.9 fF on WBLB.

The layout script is checked by a rule script of the project's own,
`layout/rules.py`, which measures two of the kit's rules on the GDS: the
largest distance from an N+ area outside a well to a substrate tie (LU.b, at
most 20 um) and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines.

## 1.2 Test mode and model

`rtl/march_ctrl.sv` runs March C- over the 16 words with solid data (160
operations) when TEST_EN is high, through the core's 21 test multiplexers. It
launches TA, TWE and TD on the fall of CLK, the core captures them at the
rise, and the controller compares Q at the next fall. A rising START clears
DONE and FAIL and starts a run, and TEST_EN low resets it. The controller has
a Verilator testbench on a behavioural core with 18 injected faults and the
start and reset cases (`logic/`), an Icarus reset test, and a run through the
stock OpenROAD flow at 50 MHz (`flow/`). `benches/march.sp` runs it, compiled
by Verilator for ngspice's d_cosim (`rtl/march_cosim.v` gives it one input and
one output vector), against the whole transistor core.

`model/` predicts the read access time from the clock path to the read
wordline, the read-bitline discharge (capacitance times the swing to the sense
trip over the read current less the leakage of 15 cells) and the sense and
output delay. Every parameter comes from block runs at the corner, and the
same command simulates the full core with the extracted column to compare.
`make shmoo` draws the pass region over supply (0.65 to 1.4 V) and
temperature, where every process corner shows its edge, and checks the edge
with the access bench on the transistor core at ss and ff.

## 2 Results

The figures below come from the whole run of `signoff run
signoff/novatestsram.toml` in `.ci/run` on a clean clone of revision 98e32a1,
held to 6 cores (SIGNOFF PASS, 38 of 38 rows met, and all four planted
faults caught). That revision carries both leakage attempts of design notes
section 13 (the periphery's PMOS that are off in standby at L 0.25 um, the
bit cell's pull-downs at 0.30 um); the later commits change documents only.
The table "Before and after" below sets the figures beside those of the
design before the attempts (revision 628ba74). The functional
benches (readback, walking, long_high, start and the March) run at the looser
step control of section 5. Every full-core bench
simulates the extracted column in all 16 places and the rest of the core from
its schematic netlists (leaf cells netlisted from xschem, the kit's junction
areas, and estimated wire loads as the kit's cparasitic in the array and the
core). signoff's own table marks every row "on the schematic", because the
core around the column is not drawn; its notes list the cells that it took
from SPICE, and the column is not among them. The cell margins come from the
bit cell's schematic alone. model_access compares the model (its parameters
from block runs of the bit cell's schematic, the sense latch and the
extracted column) with a full-core run on the extracted column. The corners are
tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_cold
(1.08 V, -40 C) and fs_hot (1.08 V, 105 C).

| Row | Limit | Measured (worst) | Corners run | Bench | Netlist |
|-----|-------|------------------|-------------|-------|---------|
| readback_typ, bits right | 512 | 512 | tt | readback | extracted column |
| readback, bits right | 512 | 512 at every corner | all five | readback | extracted column |
| access_slow | at most 5.0 ns | 1.989 ns | ss_cold | access | extracted column |
| access_worst (stretch) | at most 3.5 ns | 1.989 ns at ss_cold | all five | access | extracted column |
| hold_snm, 50 samples at 1.08 V | at least 150 mV | 341.1 mV, ff_hot | all five | cell | schematic bit cell |
| write_margin, 50 samples at 1.08 V | at least 200 mV | 286.9 mV, ss_cold | all five | cell | schematic bit cell |
| active_current | at most 150 uA | 66.2 uA | tt | readback | extracted column |
| standby_current | at most 200 nA | 23.1 nA | tt | standby | extracted column |
| leakage_per_bit (stretch) | at most 1 nA | 7.18 nA, missed | ff_hot | standby | extracted column |
| march | pass | 1 at every corner | all five | march | extracted column |
| model_access | at most 15 % | 11.2 %, fs_hot | all five | model | model against the extracted column |
| march_bench, failures | 0 | 0 of 30 cases | | march_rtl | Verilator, behavioural core |
| march_reset, unknown outputs | 0 | 0 of 8 | | march_reset | Icarus |
| march_route, violations | 0 | 0 | | march_flow | routed controller |
| march_setup | at least 0 ns | 3.864 ns | slow and fast | march_flow | routed controller |
| march_hold | at least 0 ns | 0.131 ns | slow and fast | march_flow | routed controller |

The access time runs from CLK at half supply at the core pin to the last Q
bit entering its final 10 % band, over reads in both data directions. The
write margin is the lower of the two write-trip levels (writing 0 from Q = VDD
and writing 1 from Q = 0). The access time at ss_cold of the same deck on
three netlists of the column is compared below.

| Column netlist | Run | clk_to_q_ns at ss_cold |
|----------------|-----|------------------------|
| schematic with 8 fF estimated loads on each bitline | whole run of an earlier revision, before the leakage attempts | 1.225 |
| schematic without wire loads (the one LVS compares) | `signoff sim` of access, before the leakage attempts | 1.005 |
| extracted layout (29.5 fF of wiring on RBL) | whole run of this revision | 1.989 |

The project adds the rows below, which guard the timing of the core, its
write path and the starting state of the decks.

| Row | Limit | Measured (worst) | Corners run | Bench | Netlist |
|-----|-------|------------------|-------------|-------|---------|
| walking_ones, bits right | 256 | 256 | tt | walking | extracted column |
| write_hold, bits right | 64 | 64 at every corner | all five | write_hold | extracted column |
| write_hold_data | at least 100 ps | 2236 ps, ff_hot | all five | write_hold | extracted column |
| write_hold_select | at least 100 ps | 2360 ps, ff_hot | all five | write_hold | extracted column |
| long_high_read, bits right | 32 | 32 | fs_hot, ff_hot | long_high | extracted column |
| pullup_order | at least 100 ps | 1383 ps, ff_hot | all five | access | extracted column |
| precharge_order | at least 0 ps | 219.9 ps, ff_hot | all five | access | extracted column |
| undriven_wbl | at least 70 % of VDD | 92.4 %, ff_hot | all five | access | extracted column |
| rbl_coupling | at least 800 mV | 1080 mV | sf_cold | readback | extracted column |
| start_state, nodes right | 528 | 528 | tt | start | extracted column |
| supply_blocks | at most 20 % | 2.9 % | tt | readback | extracted column |

undriven_wbl is the lowest level of the write bitline that is not pulled low
while WWL is above half supply, as a share of VDD. Its limit lies above VDD
less an NMOS threshold, the highest level that a pass gate passes into the
cell anyway. rbl_coupling is the lowest read bitline of any column reading 1,
over every read of readback, against the sense inverter's trip of 583 mV at
sf_cold (a DC sweep of the inverter alone at 1.08 V and -40 C). The extraction
of one column holds no coupling to the next column, so the layout guards that
part: no read bitline runs beside another once columns abut (section 1.1).

Further figures of the same run are listed below.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|--------|----|---------|--------|---------|--------|
| clk_to_q_ns (access) | 1.211 | 1.989 | 0.894 | 1.633 | 1.563 |
| undriven_wbl_min_pct (access) | 93.5 | 94.8 | 92.4 | 93.9 | 93.4 |
| idd_avg_ua (readback) | 66.2 | 57.3 | 82.9 | 58.5 | 61.6 |
| of which VDD, VDDA, VWL | 64.2, 0.84, 1.14 | 55.5, 0.75, 1.01 | 80.3, 1.21, 1.40 | 56.6, 0.90, 1.03 | 59.8, 0.71, 1.04 |
| idd_na (standby) | 23.1 | | 1838 | | |
| of which VDD, VDDA, VWL | 16.8, 5.8, 0.5 | | 1363, 396, 80 | | |
| rbl_min_mv, 50 ns read of 1 (long_high) | | | 1318 | | 1079 |
| readback CPU seconds, time points | 704, 6092 | 747, 5756 | 670, 5897 | 721, 5827 | 711, 5774 |

The standby current per bit misses the stretch row. Three attempts on it
were measured on the whole core with the extracted column at ff_hot (design
notes section 13), and the table sets them beside the design before them,
array and periphery apart. The first two together are this design; the
third was not taken. The readback CPU seconds above were measured on a
machine loaded with other runs.

| Standby at ff_hot | Total (nA) | Array, VDDA (nA) | VDD (nA) | VWL (nA) | Per bit (nA) |
|-------------------|-----------|------------------|----------|----------|--------------|
| before the attempts | 2978 | 912 | 1734 | 332 | 11.63 |
| periphery PMOS at L 0.25 um (attempt 1 alone) | 2354 | 912 | 1363 | 80 | 9.20 |
| cell pull-downs 0.30 um (attempt 2 alone) | 2462 | 396 | 1734 | 332 | 9.62 |
| attempts 1 and 2 together, this design | 1838 | 396 | 1363 | 80 | 7.18 |
| write bitlines released (attempt 3, ideal) | 2863 | 912 | 1619 | 332 | 11.18 |

The table below sets the figures of this design's whole run (revision
98e32a1) beside those of the design before the attempts (revision 628ba74).
Every row is met in both. The longer periphery PMOS slow the clock and
wordline edges, so access and the active current rise a little and the
ordering margins widen; the narrower pull-downs raise the hold and write
margins and lower the array's leakage.

| Row | Before (628ba74) | After (98e32a1) |
|-----|------------------|-----------------|
| readback_typ, readback | 512 | 512 |
| access_slow, access_worst | 1.840 ns | 1.989 ns |
| hold_snm, write_margin | 313.8 mV, 253.4 mV | 341.1 mV, 286.9 mV |
| active_current | 61.8 uA (VDD 59.9, VDDA 0.91, VWL 1.03) | 66.2 uA (VDD 64.2, VDDA 0.84, VWL 1.14) |
| standby_current | 34.2 nA (VDD 18.6, VDDA 13.8, VWL 1.8) | 23.1 nA (VDD 16.8, VDDA 5.8, VWL 0.5) |
| leakage_per_bit (stretch) | 11.63 nA | 7.18 nA |
| march | pass at every corner | pass at every corner |
| model_access | 11.9 % | 11.2 % |
| walking_ones, write_hold | 256, 64 | 256, 64 |
| write_hold_data, write_hold_select | 1271 ps, 1335 ps | 2236 ps, 2360 ps |
| long_high_read | 32 | 32 |
| pullup_order, precharge_order | 704.6 ps, 129.5 ps | 1383 ps, 219.9 ps |
| undriven_wbl, rbl_coupling | 83.9 %, 1080 mV | 92.4 %, 1080 mV |
| supply_blocks, start_state | 6.5 %, 528 | 2.9 %, 528 |
| march_bench, march_reset, march_route | 0, 0, 0 | 0, 0, 0 |
| march_setup, march_hold | 3.864 ns, 0.131 ns | 3.864 ns, 0.131 ns |
| rule_lu_b, rule_wide_space | 5.149 um, 0 | 5.149 um, 0 |
| wl_screen_rise, wl_screen_level, wl_over_vdd | 333 ps, 0.003 mV, 1.98 mV | 440 ps, 0.004 mV, 3.67 mV |
| retention, retention_core | 182.6 mV, 256 | 174.5 mV, 256 |
| screen_core_level | 1026 mV | 1032 mV |

The screens add the rows below (datasheet section 10). The cell-level rows
run on the bit cell's and the write driver's schematics, the whole-core rows
with the extracted column, and all but wl_over_vdd and retention_core at
1.08 V.

| Row | Limit | Measured (worst) | Corners run | Bench |
|-----|-------|------------------|-------------|-------|
| wl_screen_rise, WCLK to WWL at 90 % of VWL = VDD - 60 mV | at most 1000 ps | 440 ps, ss_cold | all five | wl_supply |
| wl_screen_level, selected WWL's distance from VWL at the window's end | at most 10 mV | 0.004 mV | all five | wl_supply |
| wl_over_vdd, unselected WWL with VWL = VDD + 0.1 V | at most 50 mV | 3.67 mV, ff_hot | all five | wl_supply |
| screen_no_overkill, 200 mV cell written at VWL = VDD - 60 mV | written | written at every corner | all five | screen_cell |
| screen_catch, 100 mV cell not written at VWL = VDD - 60 mV | not written | not written at any corner | all five | screen_cell |
| screen_core_healthy, bits right | 16 | 16 | all five | screen_core |
| screen_core_no_overkill | written | written at every corner | all five | screen_core |
| screen_core_catch | caught | caught at every corner | all five | screen_core |
| screen_core_level, WWL in the screen's write | at most 1040 mV | 1032 mV, ff_hot and fs_hot | all five | screen_core |
| retention, 50 samples | at most 225 mV | 174.5 mV, fs_hot | all five | cell |
| retention_core, bits right after 1 us at VDDA = 250 mV | 256 | 256 | fs_hot | retention |

The drawn column is signed off by `signoff/column.toml` (kind analog). Its
figures below come from the whole run of it in the same `.ci/run`, on the
extracted column with 20 fixed-seed mismatch samples at each corner.

| Row or check | Limit | Measured | Corners run | Bench | Netlist |
|--------------|-------|----------|-------------|-------|---------|
| drc | no error | 0 errors | | kit KLayout deck | layout |
| lvs | match | match | | Magic and netgen | layout |
| column_readback, reads right, 20 samples | 4 | 4 in every sample | tt | column | extracted |
| column_readback_corners, reads right, 20 samples | 4 | 4 in every sample | all five | column | extracted |

The column bench drives WWL, RWL, PRE_N, WCLK, PU_N, RCLK and D through
sg13g2_buf_2 cells with the edge times of the core's own clocks at tt, loads
Q with sg13g2_inv_1 and 10 fF, and writes and reads 0 at row 0 and at row 15
with the other 15 cells at 1, then the mirror image. A read counts only when
Q and every other cell of the column sit within 10 % of their rails. The
locked row draws its samples at tt alone, so the project's own
column_readback_corners draws them at every corner. The time from RWL0 to Q
in the read of 0 at row 0 (read_0_ps) spans 625 to 669 ps at tt, 1090 to
1288 ps at ss_cold, 418 to 453 ps at ff_hot, 872 to 982 ps at sf_cold and
776 to 863 ps at fs_hot over the 20 samples.

The two rule rows are measured by `layout/rules.py` on `build/gds/column.gds`.
Their command bench reads no netlist, so it is a bench of
`signoff/novatestsram.toml` (kind models) with no cell, and both rows are
judged in the macro's run, listed below. With the rule bench gone,
`signoff/column.toml` ends SIGNOFF PASS.

| Row | Limit | Measured | Bench | Netlist |
|-----|-------|----------|-------|---------|
| rule_lu_b, largest N+ to tie distance | at most 20 um | 5.149 um | rules | column layout |
| rule_wide_space, wide-metal spacing errors | 0 | 0 | rules | column layout |

Five faults are planted by patches under `tests/faults/`, each in a copy of
the project with the build that remakes what it touches, and the faults
checks of the whole runs show every one caught: `pull_up_wide` (bit-cell
pull-ups drawn 0.30 um wide at minimum length, rebuilt by `make netlists`)
fails write_margin; `read_stack_wide` (the read-stack pull-down entered as
4.0 um in the bit cell's schematic while the layout keeps 0.40 um, rebuilt by
`make netlists`) fails model_access with 18.9 to 22.9 % at the five corners;
`march_skip_read` (the closing read element of the controller compares
nothing, rebuilt by `make logic`) fails march_bench; and `metal1_space` (the
bit cell's Q and QB lines placed 0.14 um apart, rebuilt by `make gds`) fails
drc with 16 M1.b errors; and `wl_source_vdd` (the write-wordline driver's
source wired to VDD in place of VWL, rebuilt by `make netlists`) fails
wl_screen_level, the selected write wordline ending 60 mV above VWL.

The shortest bench of each block was also run once at the six crossings of
supply, temperature and passives that the specification's ranges allow, by
`make crossings`, outside CI. Every row held at every crossing, with clock to
output longest (1.808 ns) at ss devices, 1.08 V, -40 C and fast passives. The
figures are in section 6 of `doc/design_notes.rst`.


## 3 Pins

The core pins are listed below. The array, the periphery and the write
wordlines have separate supplies (VDDA, VDD and VWL) so that their currents
can be measured apart and a tester can move VDDA and VWL alone in the screens
of `doc/datasheet.rst`, section 10. All three are tied to the same supply in
use. VWL must stay at or below VDD and must not rise before VDD.

| Pin         | Direction | Function |
|-------------|-----------|----------|
| CLK         | in        | clock, from the chip's clock tree |
| A[3:0]      | in        | word address, captured at CLK rise |
| WE          | in        | write enable, captured at CLK rise |
| D[15:0]     | in        | write data, captured at CLK rise |
| Q[15:0]     | out       | read data, valid from the largest clock to output (datasheet, section 5.2) and held until the next read |
| TEST_EN     | in        | high hands the array to TA, TWE and TD in place of A, WE and D |
| TA[3:0], TWE, TD | in   | test address, write enable and data (TD is broadcast to all bits) |
| VDD, VDDA, VSS | supply | periphery, array and ground |
| VWL         | supply    | high level of the write wordlines; VDD in use, VDD - 60 mV in the underdrive screen |

The timing that the benches apply is listed below. A figure outside it has
not been simulated.

| Parameter | Value | Checked by |
|-----------|-------|------------|
| CLK period | 20 ns (50 MHz) | readback, all five corners |
| CLK high time | 10 ns, and 50 ns for a read | long_high at fs_hot and ff_hot |
| A, WE, D change | at CLK fall, or 2 ns after CLK rise | every bench, write_hold |
| Input edges | 100 ps, through sg13g2_buf_2 (CLK through sg13g2_buf_8) | every bench |
| Q load | sg13g2_inv_1 and 10 fF | every bench |

## 4 Running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 (with
its d_cosim model and the `vlnggen` script), Verilator 5, Icarus Verilog,
Yosys with its built-in slang front end, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, xschem, Magic, Python 3 with numpy, pytest and
the klayout module, and the sign-off command `signoff`, which judges every
row of the specification. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the list in
`signoff/pending`. The plots also need matplotlib.

The main job, the readback of the whole core at the typical corner:

    make && signoff sim signoff/novatestsram.toml readback --corner tt

The March C- run on the transistor core, and the controller's own benches and
flow:

    make && signoff sim signoff/novatestsram.toml march --corner tt
    make march-rtl march-reset flow

The model against the extracted column at one corner, and its shmoo (outside
CI, 225 block runs and six access runs, about 60 CPU minutes):

    make && signoff sim signoff/novatestsram.toml model --corner tt
    make shmoo

The screens (datasheet section 10): the cell-level window, the whole-core
screen and the retention run at one corner, then, outside CI, the March in
screen mode on the transistor core at tt and 1.08 V (twice, healthy and with
the 100 mV boundary cell, about 53 CPU minutes, side by side) and the model's screen
window over supply and temperature:

    make && signoff sim signoff/novatestsram.toml screen_cell screen_core --corner tt --at vdd=1.08
    make && signoff sim signoff/novatestsram.toml retention --corner fs_hot
    make screen
    make screen-window

The standby current (design notes, section 13), outside CI: its breakdown by
supply pin and block at ff_hot and tt (two runs of about 2 CPU minutes), one
bit cell by path beside the narrowest cell, and the standby bench with the
write bitlines released for 100 us:

    make standby-breakdown
    make cell-leakage
    make standby-released

The neighbour bridges (design notes, section 14), outside CI: the facing nets
of two abutted columns, and the bridge cases in the March and readback at tt
and ss_cold (about 130 CPU minutes), in the screen's March and in the access
bench:

    make facing
    make bridges
    make bridges-screen bridges-access

The column layout and the datasheet's plots (outside CI):

    make gds && make plots

The tests (Python tests, then `signoff run` on each configuration in
`signoff/`, with its wall time):

    make check

Outside CI, the corner crossings (results in `build/crossings/core/spec/`)
and the March bench with one storage node held at ground, which must fail:

    make crossings
    make march-fail

`.ci/run` installs what it needs, builds from source, runs `make check`,
prints its wall time and the CPU time of everything that it ran, the Newton
iterations and analysis seconds of each bench (section 5), and
`signoff/pending`.

## 5 Simulation cost

The cost of a run is counted in ngspice's Newton iterations ("Total
iterations" in each run log), which are the same on every machine. On the
8-core machine of these runs one iteration of the whole core takes about
21.5 ms of one core. `.ci/run` prints its wall time and CPU time, then the
iterations and analysis seconds of each bench summed over its runs
(`python3 -m meas.cost` on signoff's output folders), the total of the
full-core runs and the longest run.

The full-core benches fall into two accuracy classes, named in
`benches/generate.py`. The timing benches (access, write_hold, the model's
full-core read, the column bench and the screens: screen_core, retention and
the March of `make screen`) keep ngspice's default step control, because a
screen's verdict turns on whether a cell near its trip point flips.
The functional benches (readback, walking, long_high, start and the March),
whose figures are counts, flags and averages, run at reltol 2e-3, vntol 1e-5
and abstol 1e-10. That setting was taken at the third attempt, after every
count and flag of the six functional benches came out equal at all five
corners (section 11 of `doc/design_notes.rst`, with the two settings that
failed). The standby bench keeps the default, because its few nA at ss_cold
moved by 3 % at a reltol of 2e-3. Every full-core deck starts its operating
point with gmin stepping (`noopiter`), which gives byte-identical access
waveforms about 13 s sooner, and the March and start runs end where their
figures do (3230 ns and 6 ns).

The table below is the cost print of the clean-clone `.ci/run` of revision
98e32a1 (both leakage attempts in place) held to cores 0 and 1, as a 2-core
machine would run it. It took 117.2 minutes of wall time and 221.9 minutes of
CPU, and ended SIGNOFF PASS on both configurations, while other simulations
(another clean-clone run on cores 2 to 7 among them) loaded the remaining
cores. The same revision held to cores 2 to 7 took 49.2 minutes and 215.9 CPU
minutes, and revision 03c7d08 (documents changed since) 51.6 minutes and
244.7 CPU minutes, each with the same iterations in every bench and SIGNOFF
PASS on both configurations. A bench marked "core" is a
command bench's own full-core deck, and "(fault ...)" its rerun under a
planted fault. The last column gives the design before the attempts
(revision 628ba74, 6-core run).

| Bench | Runs | Newton iterations | Analysis s (2 cores) | Longest run | Iterations before |
|-------|------|-------------------|----------------------|-------------|-------------------|
| march | 5 | 332,784 | 6175 | 73,933 (ss_cold) | 307,052 |
| readback | 5 | 128,664 | 2601 | 27,728 | 119,513 |
| column (extracted, 20 samples at five corners) | 100 | 403,767 | 716 | 4577 | 403,385 |
| write_hold | 5 | 24,363 | 559 | 5031 | 22,128 |
| screen_core, full-core deck | 5 | 24,326 | 515 | 5196 | 22,145 |
| access | 5 | 15,527 | 357 | 3254 | 14,168 |
| cell under pull_up_wide | 250 | 6,861,123 | 278 | 28,800 | 6,901,016 |
| cell (50 samples at five corners) | 250 | 6,798,752 | 256 | 28,630 | 6,822,150 |
| walking | 1 | 12,623 | 248 | 12,623 | 12,174 |
| retention | 1 | 10,701 | 217 | 10,701 | 9608 |
| model, full-core read | 5 | 6526 | 192 | 1400 | 6191 |
| model, full-core read under read_stack_wide | 5 | 6526 | 187 | 1400 | 6191 |
| standby | 2 | 5380 | 118 | 2754 | 5004 |
| model, block runs | 30 | 39,241 | 74 | 2010 | 39,209 |
| model, block runs under read_stack_wide | 30 | 39,240 | 71 | 2010 | 39,200 |
| screen_cell | 185 | 1,727,202 | 66 | 10,859 | 1,727,694 |
| long_high | 2 | 2413 | 63 | 1231 | 2399 |
| screen_core, cell searches | 140 | 1,489,275 | 55 | 10,859 | 1,488,762 |
| start | 1 | 148 | 17 | 148 | 141 |
| wl_supply | 10 | 7029 | 8 | 738 | 7194 |
| wl_supply under wl_source_vdd | 5 | 3475 | 4 | 725 | 3573 |
| all full-core runs | 42 | 569,981 | 11,247 | 73,933 | 526,714 |

The leakage attempts slow the clock and wordline edges of the periphery, and
the full-core runs take 8 % more iterations. No bench was added. The
settings tried to cut the iterations (design notes 11.4 and 11.6) were not
taken.

The column's, the cell's and the screen searches' iterations are of one
column or one cell, and cost far less each than the whole core's. The March
controller's flow (OpenROAD, 2 threads), its Verilator and Icarus benches and
the rule script run no ngspice and are not in the table.

The 2-core wall time of 117.2 minutes misses the 100-minute aim and lies 2.8
minutes inside CI's 120, on a machine whose other cores were busy. The
previous landing's 2-core run (revision 70d6635) took 98.2 minutes; the
screens' benches and then the leakage attempts' 8 % have been added since.
The March's five full-core runs are 55 % of the analysis time, so the minutes
must be found there, and no step-control setting tried so far gives more
than 2 % without a stop or a wrong read. The 2-core time stays in
`signoff/pending`.

## 6 Open items

`signoff/pending` lists every row that is not met. Nothing of the
specification is left on it but the stretch row of leakage per bit, missed
after the three attempts of design notes section 13 (best figure, floor and
attempts in the row), and the 2-core wall time of `.ci/run` (section 5).
The schematics drawn from gate cells are not in this design yet (design
notes section 15): on them the March at ss_cold stopped in ngspice, and
signoff's decks defined the shared gate cells twice.
