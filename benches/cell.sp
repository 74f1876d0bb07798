* novatestsram bit-cell bench
* ---------------------------------------------------------------------------
* cell.sp  -  bit-cell butterfly, write-trip and retention sweeps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Cell and supplies
* ---------------------------------------------------------------------------

.param nsq = 1

xcell  wwl rwl wbl wblb rbl vdda 0 bitcell

vdd    vdd   0  {vdd}
vrwl   rwl   0  0
vrbl   rbl   0  {vdd}

* Array supply VDDA, the cell's VDD pin
vvdda  vdda  0  {vdd}

* Write wordline supply VWL, dV below vdd while vdv is at -dV
vdv    vwl   vdd  0

* Line levels as fractions of VWL and vdd
vuwwl  uwwl  0  0
vuwbl  uwbl  0  1
vuwblb uwblb 0  1
bwwl   wwl   0  v = v(uwwl) * v(vwl)
ewbl   wbl   0  uwbl  0  {vdd}
ewblb  wblb  0  uwblb 0  {vdd}

* Storage node forcing, as a fraction of VDDA
* A forcing path is switched by its series resistor, 1 milliohm when on and
* 1e15 ohm when off, because ngspice can't disconnect a source between sweeps.
vuf    uf    0  0
bf     f     0  v = v(uf) * v(vdda)
rfq    f     xcell.q   1e15
rfqb   f     xcell.qb  1e15

* Starting state of the write sweeps
.nodeset v(xcell.q)={vdd*nsq} v(xcell.qb)={vdd*(1-nsq)}

* ---------------------------------------------------------------------------
* Sweeps
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f cell_*.dat

* hold butterfly
alter rfq = 1e-3
dc vuf 0 1 0.001
wrdata cell_hold_q.dat v(xcell.q) v(xcell.qb)
alter rfq = 1e15
alter rfqb = 1e-3
dc vuf 0 1 0.001
wrdata cell_hold_qb.dat v(xcell.qb) v(xcell.q)

* read butterfly
alter vuwwl dc = 1
dc vuf 0 1 0.001
wrdata cell_read_qb.dat v(xcell.qb) v(xcell.q)
alter rfqb = 1e15
alter rfq = 1e-3
dc vuf 0 1 0.001
wrdata cell_read_q.dat v(xcell.q) v(xcell.qb)

* write 0 from Q high
alter rfq = 1e15
dc vuwbl 1 0 -0.001
wrdata cell_write0.dat v(wbl) v(xcell.q) v(xcell.qb)

* write 0 with the wordline at vdd - dV
* The bitline falls from 0.6 vdd, above every trip, to 0.1 vdd below ground.
* A cell that needs the bitline under 0 V then still gives its trip, below
* zero, and one that never flips fails the run.
foreach dv 50 100 150 200
  let offset = -$dv / 1000
  alter vdv dc = $&offset
  dc vuwbl 0.6 -0.1 -0.002
  wrdata cell_write0_dv{$dv}.dat v(wbl) v(xcell.q) v(xcell.qb)
end

* run cost before the reload clears it
rusage totiter
rusage time

* write 1 from Q low
* The nodeset is a parameter, so the netlist is reloaded to flip it. The
* reload draws the same mismatch sample.
alterparam nsq = 0
reset
alter vuwwl dc = 1
dc vuwblb 1 0 -0.001
wrdata cell_write1.dat v(wblb) v(xcell.q) v(xcell.qb)

* write 1 with the wordline at vdd - dV
foreach dv 50 100 150 200
  let offset = -$dv / 1000
  alter vdv dc = $&offset
  dc vuwblb 0.6 -0.1 -0.002
  wrdata cell_write1_dv{$dv}.dat v(wblb) v(xcell.q) v(xcell.qb)
end

* hold butterflies with VDDA lowered alone
* WBL, WBLB and RBL stay at vdd and both wordlines at 0, as the periphery
* keeps them in the macro.
alter vuwwl dc = 0
alter vuwblb dc = 1
foreach mv 250 240 230 220 210 200 190 180 170 160 150 140 130 120 110 100 90 80 70 60 50 40
  let level = $mv / 1000
  alter vvdda dc = $&level
  alter rfq = 1e-3
  dc vuf 0 1 0.02
  wrdata cell_vdda{$mv}_q.dat v(xcell.q) v(xcell.qb)
  alter rfq = 1e15
  alter rfqb = 1e-3
  dc vuf 0 1 0.02
  wrdata cell_vdda{$mv}_qb.dat v(xcell.qb) v(xcell.q)
  alter rfqb = 1e15
end
rusage totiter
rusage time
.endc

.end
