* ---------------------------------------------------------------------------
* sram_core.spice  -  16 x 16 read-decoupled 8T macro core
* ---------------------------------------------------------------------------

.subckt sram_core CLK A0 A1 A2 A3 WE
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TEST_EN TA0 TA1 TA2 TA3 TWE TD
+ VDD VDDA VWL VSS

* ---------------------------------------------------------------------------
* Test multiplexers
* ---------------------------------------------------------------------------

xmux_a0  A0  TA0 TEST_EN AM0  VDD VSS test_mux
xmux_a1  A1  TA1 TEST_EN AM1  VDD VSS test_mux
xmux_a2  A2  TA2 TEST_EN AM2  VDD VSS test_mux
xmux_a3  A3  TA3 TEST_EN AM3  VDD VSS test_mux
xmux_we  WE  TWE TEST_EN WEM  VDD VSS test_mux

* TD is broadcast, because March C- writes solid backgrounds
xmux_d0  D0  TD  TEST_EN DM0  VDD VSS test_mux
xmux_d1  D1  TD  TEST_EN DM1  VDD VSS test_mux
xmux_d2  D2  TD  TEST_EN DM2  VDD VSS test_mux
xmux_d3  D3  TD  TEST_EN DM3  VDD VSS test_mux
xmux_d4  D4  TD  TEST_EN DM4  VDD VSS test_mux
xmux_d5  D5  TD  TEST_EN DM5  VDD VSS test_mux
xmux_d6  D6  TD  TEST_EN DM6  VDD VSS test_mux
xmux_d7  D7  TD  TEST_EN DM7  VDD VSS test_mux
xmux_d8  D8  TD  TEST_EN DM8  VDD VSS test_mux
xmux_d9  D9  TD  TEST_EN DM9  VDD VSS test_mux
xmux_d10 D10 TD  TEST_EN DM10 VDD VSS test_mux
xmux_d11 D11 TD  TEST_EN DM11 VDD VSS test_mux
xmux_d12 D12 TD  TEST_EN DM12 VDD VSS test_mux
xmux_d13 D13 TD  TEST_EN DM13 VDD VSS test_mux
xmux_d14 D14 TD  TEST_EN DM14 VDD VSS test_mux
xmux_d15 D15 TD  TEST_EN DM15 VDD VSS test_mux

* ---------------------------------------------------------------------------
* Input latches, transparent while LCLK is low
* ---------------------------------------------------------------------------

xlatch_a0  AM0  LCLK AL0  VDD VSS input_latch
xlatch_a1  AM1  LCLK AL1  VDD VSS input_latch
xlatch_a2  AM2  LCLK AL2  VDD VSS input_latch
xlatch_a3  AM3  LCLK AL3  VDD VSS input_latch
xlatch_we  WEM  LCLK WE_L VDD VSS input_latch
xlatch_d0  DM0  LCLK DL0  VDD VSS input_latch
xlatch_d1  DM1  LCLK DL1  VDD VSS input_latch
xlatch_d2  DM2  LCLK DL2  VDD VSS input_latch
xlatch_d3  DM3  LCLK DL3  VDD VSS input_latch
xlatch_d4  DM4  LCLK DL4  VDD VSS input_latch
xlatch_d5  DM5  LCLK DL5  VDD VSS input_latch
xlatch_d6  DM6  LCLK DL6  VDD VSS input_latch
xlatch_d7  DM7  LCLK DL7  VDD VSS input_latch
xlatch_d8  DM8  LCLK DL8  VDD VSS input_latch
xlatch_d9  DM9  LCLK DL9  VDD VSS input_latch
xlatch_d10 DM10 LCLK DL10 VDD VSS input_latch
xlatch_d11 DM11 LCLK DL11 VDD VSS input_latch
xlatch_d12 DM12 LCLK DL12 VDD VSS input_latch
xlatch_d13 DM13 LCLK DL13 VDD VSS input_latch
xlatch_d14 DM14 LCLK DL14 VDD VSS input_latch
xlatch_d15 DM15 LCLK DL15 VDD VSS input_latch

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------

xclock CLK WE_L PRE_N RCLK WCLK PU_N LCLK VDD VSS clock_gen

* ---------------------------------------------------------------------------
* Row path
* ---------------------------------------------------------------------------

* The write wordlines swing to VWL, the underdrive screen's supply, which is
* tied to VDD in use. Everything else in the row path stays on VDD.

xdecoder AL0 AL1 AL2 AL3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD VSS row_decoder

xrow0  SEL0  RCLK WCLK RWL0  WWL0  VWL VDD VSS wl_driver
xrow1  SEL1  RCLK WCLK RWL1  WWL1  VWL VDD VSS wl_driver
xrow2  SEL2  RCLK WCLK RWL2  WWL2  VWL VDD VSS wl_driver
xrow3  SEL3  RCLK WCLK RWL3  WWL3  VWL VDD VSS wl_driver
xrow4  SEL4  RCLK WCLK RWL4  WWL4  VWL VDD VSS wl_driver
xrow5  SEL5  RCLK WCLK RWL5  WWL5  VWL VDD VSS wl_driver
xrow6  SEL6  RCLK WCLK RWL6  WWL6  VWL VDD VSS wl_driver
xrow7  SEL7  RCLK WCLK RWL7  WWL7  VWL VDD VSS wl_driver
xrow8  SEL8  RCLK WCLK RWL8  WWL8  VWL VDD VSS wl_driver
xrow9  SEL9  RCLK WCLK RWL9  WWL9  VWL VDD VSS wl_driver
xrow10 SEL10 RCLK WCLK RWL10 WWL10 VWL VDD VSS wl_driver
xrow11 SEL11 RCLK WCLK RWL11 WWL11 VWL VDD VSS wl_driver
xrow12 SEL12 RCLK WCLK RWL12 WWL12 VWL VDD VSS wl_driver
xrow13 SEL13 RCLK WCLK RWL13 WWL13 VWL VDD VSS wl_driver
xrow14 SEL14 RCLK WCLK RWL14 WWL14 VWL VDD VSS wl_driver
xrow15 SEL15 RCLK WCLK RWL15 WWL15 VWL VDD VSS wl_driver

* ---------------------------------------------------------------------------
* Array
* ---------------------------------------------------------------------------

xarray
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_N WCLK PU_N RCLK
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDDA VSS array

* ---------------------------------------------------------------------------
* Periphery wire loads
* ---------------------------------------------------------------------------

* LCLK, TEST_EN and TD run along all 21 input slices, about 70 um of Metal2
xwire_lclk    LCLK    VSS cparasitic c=12f
xwire_test_en TEST_EN VSS cparasitic c=12f
xwire_td      TD      VSS cparasitic c=10f

* each SEL crosses the decoder to its row driver, about 15 um
xwire_sel0  SEL0  VSS cparasitic c=2f
xwire_sel1  SEL1  VSS cparasitic c=2f
xwire_sel2  SEL2  VSS cparasitic c=2f
xwire_sel3  SEL3  VSS cparasitic c=2f
xwire_sel4  SEL4  VSS cparasitic c=2f
xwire_sel5  SEL5  VSS cparasitic c=2f
xwire_sel6  SEL6  VSS cparasitic c=2f
xwire_sel7  SEL7  VSS cparasitic c=2f
xwire_sel8  SEL8  VSS cparasitic c=2f
xwire_sel9  SEL9  VSS cparasitic c=2f
xwire_sel10 SEL10 VSS cparasitic c=2f
xwire_sel11 SEL11 VSS cparasitic c=2f
xwire_sel12 SEL12 VSS cparasitic c=2f
xwire_sel13 SEL13 VSS cparasitic c=2f
xwire_sel14 SEL14 VSS cparasitic c=2f
xwire_sel15 SEL15 VSS cparasitic c=2f

.ends sram_core
