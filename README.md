# novatestsram

novatestsram is a 16-word by 16-bit static memory macro for the IHP SG13G2
open PDK, built from read-decoupled 8T cells and sg13_lv MOS devices only. It
holds the configuration and lookup tables of an optical-transceiver DSP chip.
A two-transistor read stack on its own read wordline and single-ended read
bitline keeps reads away from the storage nodes, so the cell is sized for hold
and write alone. The periphery is plain: a static row decoder with wordline
drivers, PMOS read-bitline precharge, a skewed-inverter sense stage with an
output latch and keeper, and an NMOS write driver on complementary write
bitlines. Every margin is untrimmed and measured on transistors.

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
                                   |                      |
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
| write_driver  | cells/write_driver.sch         | 7       |
| test_mux      | cells/test_mux.sch (generated) | 6       |
| input_latch   | cells/input_latch.sch (generated) | 12   |
| wl_driver     | cells/wl_driver.sch (generated)   | 12   |
| row_decoder   | cells/row_decoder.sch (generated) | 88   |
| clock_gen     | cells/clock_gen.sch (generated)   | 38   |
| column        | spice/column.spice (generated) | 16 cells and 3 column blocks |
| array         | spice/array.spice (generated)  | 16 columns |
| sram_core     | spice/sram_core.spice          | 3113 MOS devices in all |

Junction areas reach the netlist as the kit computes them from w when as is
left at 0: AS = AD = w x 0.34 um and PS = PD = 2 (w + 0.34 um), which ngspice
shows for the cell's pull-down (w 0.80 um, AS 0.272 um2). The drawn cell will
share diffusion, so the schematic's bitline junction load is an overestimate.

The generated schematics come from `cells/periphery.py`, the column and array
netlists from `spice/generate.py` and the full-core decks from
`benches/generate.py`. A test fails when a committed file differs from its
generator's output.

## 2 Results

The figures below come from one whole run of `signoff run
signoff/novatestsram.toml` on this revision, on the schematic netlists: leaf
cells netlisted from xschem, the kit's junction areas, and estimated wire
loads as the kit's cparasitic. None comes from an extracted layout or from a
model yet. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot
(1.32 V, 105 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 105 C).

| Row | Limit | Measured (worst) | Corners run | Bench |
|-----|-------|------------------|-------------|-------|
| readback_typ, bits right | 512 | 512 | tt | readback |
| readback, bits right | 512 | 512 at every corner | all five | readback |
| access_slow, schematic column | at most 5.0 ns | 1.225 ns | ss_cold | access |
| access_worst (stretch) | at most 3.5 ns | 1.225 ns at ss_cold | all five | access |
| hold_snm, 50 samples at 1.08 V | at least 150 mV | 313.8 mV, ff_hot | all five | cell |
| write_margin, 50 samples at 1.08 V | at least 200 mV | 253.4 mV, ss_cold | all five | cell |
| active_current | at most 150 uA | 45.1 uA | tt | readback |
| standby_current | at most 200 nA | 33.5 nA | tt | standby |
| leakage_per_bit (stretch) | at most 1 nA | 11.65 nA, missed | ff_hot | standby |
| march | pass | not built | | |
| model_access | at most 15 % | not built | | |
| march_bench, march_reset, march_route, march_setup, march_hold | | not built | | |

The access time runs from CLK at half supply at the core pin to the last Q
bit entering its final 10 % band, over reads in both data directions. The
write margin is the lower of the two write-trip levels (writing 0 from Q = VDD
and writing 1 from Q = 0). The project adds the rows below, which guard the
timing of the core.

| Row | Limit | Measured (worst) | Corners run | Bench |
|-----|-------|------------------|-------------|-------|
| walking_ones, bits right | 256 | 256 | tt | walking |
| write_hold, bits right | 64 | 64 at every corner | all five | write_hold |
| write_hold_data | at least 100 ps | 1177 ps, ff_hot | all five | write_hold |
| write_hold_select | at least 100 ps | 1316 ps, ff_hot | all five | write_hold |
| long_high_read, bits right | 32 | 32 | fs_hot, ff_hot | long_high |
| pullup_order | at least 100 ps | 660.9 ps, ff_hot | all five | access |
| precharge_order | at least 0 ps | 97.7 ps, ff_hot | all five | access |
| supply_blocks | at most 20 % | 7.3 % | tt | readback |

Further figures of the same run are listed below.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|--------|----|---------|--------|---------|--------|
| clk_to_q_ns (access) | 0.725 | 1.225 | 0.514 | 0.973 | 0.921 |
| idd_avg_ua (readback) | 45.1 | 39.9 | 56.7 | 40.3 | 41.5 |
| idd_na, array and periphery (standby) | 33.5 (14.1, 19.4) | | 2983 (916, 2067) | | |
| rbl_min_mv, 50 ns read of 1 (long_high) | | | 1318 | | 1079 |
| readback CPU seconds, time points | 785, 7183 | 772, 6946 | 725, 6710 | 796, 7161 | 764, 6778 |

## 3 Pins

The core pins are listed below. The array and the periphery have separate
supplies (VDDA and VDD) so that their currents can be measured apart; both are
tied to the same supply in use.

| Pin         | Direction | Function |
|-------------|-----------|----------|
| CLK         | in        | clock, from the chip's clock tree |
| A[3:0]      | in        | word address, captured at CLK rise |
| WE          | in        | write enable, captured at CLK rise |
| D[15:0]     | in        | write data, captured at CLK rise |
| Q[15:0]     | out       | read data, valid while CLK is high and held until the next read |
| TEST_EN     | in        | high hands the array to TA, TWE and TD in place of A, WE and D |
| TA[3:0], TWE, TD | in   | test address, write enable and data (TD is broadcast to all bits) |
| VDD, VDDA, VSS | supply | periphery, array and ground |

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

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem,
Python 3 with numpy and pytest, and the sign-off command `signoff`, which
judges every row of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the list in `signoff/pending`.

The main job, the readback of the whole core at the typical corner:

    make && signoff sim signoff/novatestsram.toml readback --corner tt

The tests (Python tests, then `signoff run` on each configuration in
`signoff/`, with its wall time):

    make check

`.ci/run` installs what it needs, builds from source, runs `make check` and
prints `signoff/pending`.

## 5 Simulation cost

One readback cycle of the full core takes about 12 s of CPU at tt (785 s and
7183 time points for the 66 cycles of readback at tt, with KLU and Gear
integration, on this 8-core machine). The whole `signoff run` took 804 s of
wall time with `-j 8`, where the five readback runs set the length. With the
build and the Python tests, CI is projected at about 15 minutes on 8 cores
and about 50 minutes on 2.

## 6 Open items

`signoff/pending` lists every row that is not met and every part of the
specification that is not built yet: the March C- controller and its rows, the
read-access model, the column layout with its extraction and configuration,
the own rule script, the datasheet with its shmoo, and the four planted faults.
