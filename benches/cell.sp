* novatestsram bit-cell bench
* ---------------------------------------------------------------------------
* cell.sp  -  bit-cell butterfly and write-trip sweeps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Cell and supplies
* ---------------------------------------------------------------------------

.param nsq = 1

xcell  wwl rwl wbl wblb rbl vdd 0 bitcell

vdd    vdd   0  {vdd}
vrwl   rwl   0  0
vrbl   rbl   0  {vdd}

* Line levels as fractions of vdd
vuwwl  uwwl  0  0
vuwbl  uwbl  0  1
vuwblb uwblb 0  1
ewwl   wwl   0  uwwl  0  {vdd}
ewbl   wbl   0  uwbl  0  {vdd}
ewblb  wblb  0  uwblb 0  {vdd}

* Storage node forcing
* A forcing path is switched by its series resistor, 1 milliohm when on and
* 1e15 ohm when off, because ngspice can't disconnect a source between sweeps.
vuf    uf    0  0
ef     f     0  uf    0  {vdd}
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
rusage totiter
rusage time
.endc

.end
