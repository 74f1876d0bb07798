* Test input, not part of the macro: the underdrive screen's no-overkill cell.
* ---------------------------------------------------------------------------
* screen_pass_cell.sp  -  test PMOS beside word 12, bit 3
* ---------------------------------------------------------------------------

* As screen_weak_cell.sp, with the width pass_width_um that the screen bench
* finds at each corner so that the cell's write margin is the
* specification's 200 mV.
Xpass xdut.xarray.xcolumn3.xcell12_q xdut.xarray.xcolumn3.xcell12_qb vdda vdda sg13_lv_pmos
+ w={pass_width_um*1e-6} l=0.40u
