* Test input, not part of the macro: the underdrive screen's boundary cell.
* ---------------------------------------------------------------------------
* screen_weak_cell.sp  -  test PMOS beside word 5, bit 7
* ---------------------------------------------------------------------------

* A PMOS in parallel with the Q-side pull-up of word 5, bit 7 weakens that
* cell's write of 0. The including deck sets weak_width_um, which the screen
* bench finds at each corner so that the cell's write margin is the weak-cell
* threshold. Nodes are the extracted column's flat names.
Xweak xdut.xarray.xcolumn7.xcell5_q xdut.xarray.xcolumn7.xcell5_qb vdda vdda sg13_lv_pmos
+ w={weak_width_um*1e-6} l=0.40u
