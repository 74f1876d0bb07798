novatestsram column readback bench
* ---------------------------------------------------------------------------
* column.sp  -  near and far cells written and read back
* ---------------------------------------------------------------------------

* 0 for the pass that writes and reads 0, 1 for the mirrored pass
.param flip = 0

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------------------
* Clocks, wordlines and data
* ---------------------------------------------------------------------------

* Five cycles of 20 ns, CLK rising at 10 ns: write row 0, read row 0, write
* row 0 back, write row 15, read row 15. Each edge reaches its column pin at
* the time that the core's clock_gen and wordline drivers cross half supply
* in the access bench at tt. The PWL edges lead by the 65 ps of the buffer.
*
*   edge after CLK    rise      fall
*   PRE_N              88 ps     848 ps (read), 677 ps (write)
*   RCLK              124 ps     151 ps
*   WCLK              106 ps     137 ps
*   PU_N              249 ps    1271 ps
*   RWL               268 ps     374 ps
*   WWL               242 ps     345 ps
*   D                 726 ps after a read, 2085 ps after a write (CLK fall)

vpre_n pre_n_in 0 pwl( 0n 0 9.973n 0 10.073n {vdd} 20.562n {vdd} 20.662n 0 29.973n 0
+ 30.073n {vdd} 40.733n {vdd} 40.833n 0 49.973n 0 50.073n {vdd} 60.562n {vdd}
+ 60.662n 0 69.973n 0 70.073n {vdd} 80.562n {vdd} 80.662n 0 89.973n 0
+ 90.073n {vdd} )
vrclk  rclk_in  0 pwl( 0n 0 30.009n 0 30.109n {vdd} 40.036n {vdd} 40.136n 0 90.009n 0
+ 90.109n {vdd} )
vwclk  wclk_in  0 pwl( 0n 0 9.991n 0 10.091n {vdd} 20.022n {vdd} 20.122n 0 49.991n 0
+ 50.091n {vdd} 60.022n {vdd} 60.122n 0 69.991n 0 70.091n {vdd} 80.022n {vdd}
+ 80.122n 0 )
vpu_n  pu_n_in  0 pwl( 0n 0 10.134n 0 10.234n {vdd} 21.156n {vdd} 21.256n 0 50.134n 0
+ 50.234n {vdd} 61.156n {vdd} 61.256n 0 70.134n 0 70.234n {vdd} 81.156n {vdd}
+ 81.256n 0 )

vwwl0  wwl0_in  0 pwl( 0n 0 10.127n 0 10.227n {vdd} 20.23n {vdd} 20.33n 0 50.127n 0
+ 50.227n {vdd} 60.23n {vdd} 60.33n 0 )
vwwl15 wwl15_in 0 pwl( 0n 0 70.127n 0 70.227n {vdd} 80.23n {vdd} 80.33n 0 )
vrwl0  rwl0_in  0 pwl( 0n 0 30.153n 0 30.253n {vdd} 40.259n {vdd} 40.359n 0 )
vrwl15 rwl15_in 0 pwl( 0n 0 90.153n 0 90.253n {vdd} )

vd     d_in     0 pwl( 0n {vdd*flip} 40.611n {vdd*flip} 40.711n {vdd*(1-flip)}
+ 61.97n {vdd*(1-flip)} 62.07n {vdd*flip} )

* clock and data buffers
xbuf_pre_n pre_n pre_n_in vbench 0 sg13g2_buf_2
xbuf_rclk  rclk  rclk_in  vbench 0 sg13g2_buf_2
xbuf_wclk  wclk  wclk_in  vbench 0 sg13g2_buf_2
xbuf_pu_n  pu_n  pu_n_in  vbench 0 sg13g2_buf_2
xbuf_d     d     d_in     vbench 0 sg13g2_buf_2

* wordline drivers, about the strength of the core's
xbuf_wwl0  wwl0  wwl0_in  vbench 0 sg13g2_buf_2
xbuf_wwl1  wwl1  0        vbench 0 sg13g2_buf_2
xbuf_wwl2  wwl2  0        vbench 0 sg13g2_buf_2
xbuf_wwl3  wwl3  0        vbench 0 sg13g2_buf_2
xbuf_wwl4  wwl4  0        vbench 0 sg13g2_buf_2
xbuf_wwl5  wwl5  0        vbench 0 sg13g2_buf_2
xbuf_wwl6  wwl6  0        vbench 0 sg13g2_buf_2
xbuf_wwl7  wwl7  0        vbench 0 sg13g2_buf_2
xbuf_wwl8  wwl8  0        vbench 0 sg13g2_buf_2
xbuf_wwl9  wwl9  0        vbench 0 sg13g2_buf_2
xbuf_wwl10 wwl10 0        vbench 0 sg13g2_buf_2
xbuf_wwl11 wwl11 0        vbench 0 sg13g2_buf_2
xbuf_wwl12 wwl12 0        vbench 0 sg13g2_buf_2
xbuf_wwl13 wwl13 0        vbench 0 sg13g2_buf_2
xbuf_wwl14 wwl14 0        vbench 0 sg13g2_buf_2
xbuf_wwl15 wwl15 wwl15_in vbench 0 sg13g2_buf_2

xbuf_rwl0  rwl0  rwl0_in  vbench 0 sg13g2_buf_2
xbuf_rwl1  rwl1  0        vbench 0 sg13g2_buf_2
xbuf_rwl2  rwl2  0        vbench 0 sg13g2_buf_2
xbuf_rwl3  rwl3  0        vbench 0 sg13g2_buf_2
xbuf_rwl4  rwl4  0        vbench 0 sg13g2_buf_2
xbuf_rwl5  rwl5  0        vbench 0 sg13g2_buf_2
xbuf_rwl6  rwl6  0        vbench 0 sg13g2_buf_2
xbuf_rwl7  rwl7  0        vbench 0 sg13g2_buf_2
xbuf_rwl8  rwl8  0        vbench 0 sg13g2_buf_2
xbuf_rwl9  rwl9  0        vbench 0 sg13g2_buf_2
xbuf_rwl10 rwl10 0        vbench 0 sg13g2_buf_2
xbuf_rwl11 rwl11 0        vbench 0 sg13g2_buf_2
xbuf_rwl12 rwl12 0        vbench 0 sg13g2_buf_2
xbuf_rwl13 rwl13 0        vbench 0 sg13g2_buf_2
xbuf_rwl14 rwl14 0        vbench 0 sg13g2_buf_2
xbuf_rwl15 rwl15 rwl15_in vbench 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Column and output load
* ---------------------------------------------------------------------------

xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_n wclk pu_n rclk d q vdd vdda 0 column

xload q_load q vbench 0 sg13g2_inv_1
xwire q 0 cparasitic c=10f

* ---------------------------------------------------------------------------
* Starting state
* ---------------------------------------------------------------------------

* Every cell starts at the value that the first write overturns. The 14
* middle rows are set here rather than written together, because their cells
* pull the undriven write bitline down past the hold pull-up and none flips.
.ic v(xdut.xcell0.q)={vdd*(1-flip)}  v(xdut.xcell0.qb)={vdd*flip}
+ v(xdut.xcell1.q)={vdd*(1-flip)}  v(xdut.xcell1.qb)={vdd*flip}
+ v(xdut.xcell2.q)={vdd*(1-flip)}  v(xdut.xcell2.qb)={vdd*flip}
+ v(xdut.xcell3.q)={vdd*(1-flip)}  v(xdut.xcell3.qb)={vdd*flip}
+ v(xdut.xcell4.q)={vdd*(1-flip)}  v(xdut.xcell4.qb)={vdd*flip}
+ v(xdut.xcell5.q)={vdd*(1-flip)}  v(xdut.xcell5.qb)={vdd*flip}
+ v(xdut.xcell6.q)={vdd*(1-flip)}  v(xdut.xcell6.qb)={vdd*flip}
+ v(xdut.xcell7.q)={vdd*(1-flip)}  v(xdut.xcell7.qb)={vdd*flip}
+ v(xdut.xcell8.q)={vdd*(1-flip)}  v(xdut.xcell8.qb)={vdd*flip}
+ v(xdut.xcell9.q)={vdd*(1-flip)}  v(xdut.xcell9.qb)={vdd*flip}
+ v(xdut.xcell10.q)={vdd*(1-flip)} v(xdut.xcell10.qb)={vdd*flip}
+ v(xdut.xcell11.q)={vdd*(1-flip)} v(xdut.xcell11.qb)={vdd*flip}
+ v(xdut.xcell12.q)={vdd*(1-flip)} v(xdut.xcell12.qb)={vdd*flip}
+ v(xdut.xcell13.q)={vdd*(1-flip)} v(xdut.xcell13.qb)={vdd*flip}
+ v(xdut.xcell14.q)={vdd*(1-flip)} v(xdut.xcell14.qb)={vdd*flip}
+ v(xdut.xcell15.q)={vdd*(1-flip)} v(xdut.xcell15.qb)={vdd*flip}

* output latch against the first read
.ic v(xdut.xsense.x)={vdd*flip}

* ---------------------------------------------------------------------------
* Runs and reads
* ---------------------------------------------------------------------------

.options method=gear klu
.tran 0.1n 100n 0 1n

.control
set num_threads=1

foreach flip 0 1
  alterparam flip = $flip
  reset
  save v(q) v(vdd) v(rwl0)
  + v(xdut.xcell0.q)  v(xdut.xcell1.q)  v(xdut.xcell2.q)  v(xdut.xcell3.q)
  + v(xdut.xcell4.q)  v(xdut.xcell5.q)  v(xdut.xcell6.q)  v(xdut.xcell7.q)
  + v(xdut.xcell8.q)  v(xdut.xcell9.q)  v(xdut.xcell10.q) v(xdut.xcell11.q)
  + v(xdut.xcell12.q) v(xdut.xcell13.q) v(xdut.xcell14.q) v(xdut.xcell15.q)
  run
  rusage totiter traniter tranpoints
  rusage time

  * nodes off their rail
  * A read counts only with Q at its rail and the other 15 cells still at
  * theirs, so that every read is taken in the state it was set up for.
  let other = 1 - $flip
  let middle_wrong = (abs(v(xdut.xcell1.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(xdut.xcell2.q)/v(vdd) - other) gt 0.1) + (abs(v(xdut.xcell3.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(xdut.xcell4.q)/v(vdd) - other) gt 0.1) + (abs(v(xdut.xcell5.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(xdut.xcell6.q)/v(vdd) - other) gt 0.1) + (abs(v(xdut.xcell7.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(xdut.xcell8.q)/v(vdd) - other) gt 0.1) + (abs(v(xdut.xcell9.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(xdut.xcell10.q)/v(vdd) - other) gt 0.1) + (abs(v(xdut.xcell11.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(xdut.xcell12.q)/v(vdd) - other) gt 0.1) + (abs(v(xdut.xcell13.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(xdut.xcell14.q)/v(vdd) - other) gt 0.1)
  let near_wrong = middle_wrong + (abs(v(xdut.xcell15.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(q)/v(vdd) - $flip) gt 0.1)
  let far_wrong = middle_wrong + (abs(v(xdut.xcell0.q)/v(vdd) - other) gt 0.1)
  + + (abs(v(q)/v(vdd) - $flip) gt 0.1)

  * reads, 1 ns before CLK falls
  * Each result starts at a wrong value, because a failed meas keeps it.
  let near_errors = 99
  let far_errors = 99
  meas tran near_errors find near_wrong at=39n
  meas tran far_errors find far_wrong at=99n
  let right = (near_errors eq 0) + (far_errors eq 0)
  set right_$flip = "$&right"

  * row 0 read time of 0
  if $flip eq 0
    let half = v(vdd)[0]/2
    meas tran read_near trig v(rwl0) val=$&half rise=1 targ v(q) val=$&half fall=1
    let read_ps = 1e12*read_near
    echo "read_0_ps = $&read_ps"
  end
end

let reads = $right_0 + $right_1
echo "reads_right = $&reads"
.endc

.end
