novatestsram write-wordline supply bench
* ---------------------------------------------------------------------------
* wl_supply.sp  -  write wordline from VWL below and above VDD
* ---------------------------------------------------------------------------

* Screen level, VDD less this; equal to SCREEN_DV_MV of meas/screen.py
.param screen_dv = 0.06
.param over_vdd  = 0.1

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vwls   vwls   0 {vdd - screen_dv}
vwlo   vwlo   0 {vdd + over_vdd}

* ---------------------------------------------------------------------------
* WCLK and the row selects through kit buffers
* ---------------------------------------------------------------------------

* One write window of 10 ns, CLK high, as in the macro at 50 MHz
vwclk wclk_in 0 pwl(0n 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
xbuf_wclk wclk wclk_in vbench 0 sg13g2_buf_8
xwire_wclk wclk 0 cparasitic c=30f

vsel sel_in 0 {vdd}
xbuf_sel  sel  sel_in vbench 0 sg13g2_buf_2
xbuf_uns  uns  0      vbench 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Drivers and their rows
* ---------------------------------------------------------------------------

* selected row at the screen level, unselected row above VDD
xscreen sel rclk_off wclk rwl_s wwl_s vwls vdd 0 wl_driver
xover   uns rclk_off wclk rwl_o wwl_o vwlo vdd 0 wl_driver
vrclk rclk_off 0 0

* each write wordline carries 16 cells and the 30 fF of its run
xwire_s wwl_s 0 cparasitic c=30f
xwire_o wwl_o 0 cparasitic c=30f
xcell_s0  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s1  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s2  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s3  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s4  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s5  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s6  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s7  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s8  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s9  wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s10 wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s11 wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s12 wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s13 wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s14 wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_s15 wwl_s 0 vdd vdd vdd vdd 0 bitcell
xcell_o0  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o1  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o2  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o3  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o4  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o5  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o6  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o7  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o8  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o9  wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o10 wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o11 wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o12 wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o13 wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o14 wwl_o 0 vdd vdd vdd vdd 0 bitcell
xcell_o15 wwl_o 0 vdd vdd vdd vdd 0 bitcell

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.options method=gear klu
.tran 10p 16n 0 0.1n

.control
set num_threads=1
save v(wclk) v(wwl_s) v(wwl_o) v(vwls) v(vdd) i(vwlo)
run
rusage totiter traniter tranpoints
rusage time

* Each result starts at a wrong value, because a failed meas keeps it.
let half = v(vdd)[0]/2
let target = 0.9*v(vwls)[0]
let rise = 1
let level = 0
let highest = 1
let current = 1
meas tran rise trig v(wclk) val=$&half rise=1 targ v(wwl_s) val=$&target rise=1
meas tran level find v(wwl_s) at=11.9n
meas tran highest max v(wwl_o) from=0 to=16n
meas tran current avg i(vwlo) from=1n to=16n

* selected row at the screen level, unselected row above VDD
let rise_ps = 1e12*rise
let shortfall_mv = 1e3*(v(vwls)[0] - level)
let level_error_mv = 1e3*abs(v(vwls)[0] - level)
let unselected_mv = 1e3*highest
let over_current_na = -1e9*current
echo "screen_rise_ps = $&rise_ps"
echo "screen_shortfall_mv = $&shortfall_mv"
echo "screen_level_error_mv = $&level_error_mv"
echo "over_unselected_mv = $&unselected_mv"
echo "over_vwl_current_na = $&over_current_na"
.endc

.end
