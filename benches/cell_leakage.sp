* novatestsram bit-cell standby leakage
* ---------------------------------------------------------------------------
* cell_leakage.sp  -  bit-cell standby current by path
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Narrowest cells
* ---------------------------------------------------------------------------

* Every width at the kit minimum of 0.15 um. The pull-ups are 1.0 um long,
* because a longer sg13_lv PMOS leaks less. The NMOS stay at 0.13 um, because
* a longer sg13_lv NMOS leaks more.
.subckt narrow_cell wwl rwl wbl wblb rbl vdd vss
xmpul  q   qb   vdd vdd sg13_lv_pmos w=0.15u l=1.0u
xmpur  qb  q    vdd vdd sg13_lv_pmos w=0.15u l=1.0u
xmpdl  q   qb   vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpdr  qb  q    vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpgl  wbl wwl  q   vss sg13_lv_nmos w=0.15u l=0.13u
xmpgr  wblb wwl qb  vss sg13_lv_nmos w=0.15u l=0.13u
xmra   rbl rwl  rx  vss sg13_lv_nmos w=0.15u l=0.13u
xmrd   rx  qb   vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

* As narrow_cell with every NMOS 0.20 um wide, where an sg13_lv NMOS of
* 0.13 um length leaks least (narrow-width effect below 0.20 um).
.subckt narrow20_cell wwl rwl wbl wblb rbl vdd vss
xmpul  q   qb   vdd vdd sg13_lv_pmos w=0.15u l=1.0u
xmpur  qb  q    vdd vdd sg13_lv_pmos w=0.15u l=1.0u
xmpdl  q   qb   vss vss sg13_lv_nmos w=0.20u l=0.13u
xmpdr  qb  q    vss vss sg13_lv_nmos w=0.20u l=0.13u
xmpgl  wbl wwl  q   vss sg13_lv_nmos w=0.20u l=0.13u
xmpgr  wblb wwl qb  vss sg13_lv_nmos w=0.20u l=0.13u
xmra   rbl rwl  rx  vss sg13_lv_nmos w=0.20u l=0.13u
xmrd   rx  qb   vss vss sg13_lv_nmos w=0.20u l=0.13u
.ends

* ---------------------------------------------------------------------------
* Standby conditions
* ---------------------------------------------------------------------------

* Both wordlines low, RBL at its precharge level, WBL and WBLB either held at
* vdd or released. Every path has its own source. Instance names give the
* cell, the stored value and the write bitlines (h held, r released).
vwl    wl    0  0

* product cell
xbitcell_q0h   wl wl bitcell_q0h_wbl  bitcell_q0h_wblb  bitcell_q0h_rbl  bitcell_q0h_vdda  0 bitcell
xbitcell_q1h   wl wl bitcell_q1h_wbl  bitcell_q1h_wblb  bitcell_q1h_rbl  bitcell_q1h_vdda  0 bitcell
xbitcell_q0r   wl wl bitcell_q0r_wbl  bitcell_q0r_wblb  bitcell_q0r_rbl  bitcell_q0r_vdda  0 bitcell
xbitcell_q1r   wl wl bitcell_q1r_wbl  bitcell_q1r_wblb  bitcell_q1r_rbl  bitcell_q1r_vdda  0 bitcell

* narrowest cells
xnarrow_q0h    wl wl narrow_q0h_wbl   narrow_q0h_wblb   narrow_q0h_rbl   narrow_q0h_vdda   0 narrow_cell
xnarrow_q1h    wl wl narrow_q1h_wbl   narrow_q1h_wblb   narrow_q1h_rbl   narrow_q1h_vdda   0 narrow_cell
xnarrow_q0r    wl wl narrow_q0r_wbl   narrow_q0r_wblb   narrow_q0r_rbl   narrow_q0r_vdda   0 narrow_cell
xnarrow_q1r    wl wl narrow_q1r_wbl   narrow_q1r_wblb   narrow_q1r_rbl   narrow_q1r_vdda   0 narrow_cell
xnarrow20_q0h  wl wl narrow20_q0h_wbl narrow20_q0h_wblb narrow20_q0h_rbl narrow20_q0h_vdda 0 narrow20_cell
xnarrow20_q1h  wl wl narrow20_q1h_wbl narrow20_q1h_wblb narrow20_q1h_rbl narrow20_q1h_vdda 0 narrow20_cell
xnarrow20_q0r  wl wl narrow20_q0r_wbl narrow20_q0r_wblb narrow20_q0r_rbl narrow20_q0r_vdda 0 narrow20_cell
xnarrow20_q1r  wl wl narrow20_q1r_wbl narrow20_q1r_wblb narrow20_q1r_rbl narrow20_q1r_vdda 0 narrow20_cell

* Path sources
* A released line hangs on its source through 1e15 ohm, which passes under
* 2 fA, so the line settles where the cell's own leakage puts it.
vbitcell_q0h_vdda   bitcell_q0h_vdda   0 {vdd}
vbitcell_q0h_wbl    bitcell_q0h_wbl    0 {vdd}
vbitcell_q0h_wblb   bitcell_q0h_wblb   0 {vdd}
vbitcell_q0h_rbl    bitcell_q0h_rbl    0 {vdd}
vbitcell_q1h_vdda   bitcell_q1h_vdda   0 {vdd}
vbitcell_q1h_wbl    bitcell_q1h_wbl    0 {vdd}
vbitcell_q1h_wblb   bitcell_q1h_wblb   0 {vdd}
vbitcell_q1h_rbl    bitcell_q1h_rbl    0 {vdd}
vbitcell_q0r_vdda   bitcell_q0r_vdda   0 {vdd}
vbitcell_q0r_wbl    bitcell_q0r_wbl_s  0 {vdd}
vbitcell_q0r_wblb   bitcell_q0r_wblb_s 0 {vdd}
vbitcell_q0r_rbl    bitcell_q0r_rbl    0 {vdd}
vbitcell_q1r_vdda   bitcell_q1r_vdda   0 {vdd}
vbitcell_q1r_wbl    bitcell_q1r_wbl_s  0 {vdd}
vbitcell_q1r_wblb   bitcell_q1r_wblb_s 0 {vdd}
vbitcell_q1r_rbl    bitcell_q1r_rbl    0 {vdd}
rbitcell_q0r_wbl    bitcell_q0r_wbl_s  bitcell_q0r_wbl  1e15
rbitcell_q0r_wblb   bitcell_q0r_wblb_s bitcell_q0r_wblb 1e15
rbitcell_q1r_wbl    bitcell_q1r_wbl_s  bitcell_q1r_wbl  1e15
rbitcell_q1r_wblb   bitcell_q1r_wblb_s bitcell_q1r_wblb 1e15

vnarrow_q0h_vdda    narrow_q0h_vdda    0 {vdd}
vnarrow_q0h_wbl     narrow_q0h_wbl     0 {vdd}
vnarrow_q0h_wblb    narrow_q0h_wblb    0 {vdd}
vnarrow_q0h_rbl     narrow_q0h_rbl     0 {vdd}
vnarrow_q1h_vdda    narrow_q1h_vdda    0 {vdd}
vnarrow_q1h_wbl     narrow_q1h_wbl     0 {vdd}
vnarrow_q1h_wblb    narrow_q1h_wblb    0 {vdd}
vnarrow_q1h_rbl     narrow_q1h_rbl     0 {vdd}
vnarrow_q0r_vdda    narrow_q0r_vdda    0 {vdd}
vnarrow_q0r_wbl     narrow_q0r_wbl_s   0 {vdd}
vnarrow_q0r_wblb    narrow_q0r_wblb_s  0 {vdd}
vnarrow_q0r_rbl     narrow_q0r_rbl     0 {vdd}
vnarrow_q1r_vdda    narrow_q1r_vdda    0 {vdd}
vnarrow_q1r_wbl     narrow_q1r_wbl_s   0 {vdd}
vnarrow_q1r_wblb    narrow_q1r_wblb_s  0 {vdd}
vnarrow_q1r_rbl     narrow_q1r_rbl     0 {vdd}
rnarrow_q0r_wbl     narrow_q0r_wbl_s   narrow_q0r_wbl   1e15
rnarrow_q0r_wblb    narrow_q0r_wblb_s  narrow_q0r_wblb  1e15
rnarrow_q1r_wbl     narrow_q1r_wbl_s   narrow_q1r_wbl   1e15
rnarrow_q1r_wblb    narrow_q1r_wblb_s  narrow_q1r_wblb  1e15

vnarrow20_q0h_vdda  narrow20_q0h_vdda  0 {vdd}
vnarrow20_q0h_wbl   narrow20_q0h_wbl   0 {vdd}
vnarrow20_q0h_wblb  narrow20_q0h_wblb  0 {vdd}
vnarrow20_q0h_rbl   narrow20_q0h_rbl   0 {vdd}
vnarrow20_q1h_vdda  narrow20_q1h_vdda  0 {vdd}
vnarrow20_q1h_wbl   narrow20_q1h_wbl   0 {vdd}
vnarrow20_q1h_wblb  narrow20_q1h_wblb  0 {vdd}
vnarrow20_q1h_rbl   narrow20_q1h_rbl   0 {vdd}
vnarrow20_q0r_vdda  narrow20_q0r_vdda  0 {vdd}
vnarrow20_q0r_wbl   narrow20_q0r_wbl_s 0 {vdd}
vnarrow20_q0r_wblb  narrow20_q0r_wblb_s 0 {vdd}
vnarrow20_q0r_rbl   narrow20_q0r_rbl   0 {vdd}
vnarrow20_q1r_vdda  narrow20_q1r_vdda  0 {vdd}
vnarrow20_q1r_wbl   narrow20_q1r_wbl_s 0 {vdd}
vnarrow20_q1r_wblb  narrow20_q1r_wblb_s 0 {vdd}
vnarrow20_q1r_rbl   narrow20_q1r_rbl   0 {vdd}
rnarrow20_q0r_wbl   narrow20_q0r_wbl_s  narrow20_q0r_wbl  1e15
rnarrow20_q0r_wblb  narrow20_q0r_wblb_s narrow20_q0r_wblb 1e15
rnarrow20_q1r_wbl   narrow20_q1r_wbl_s  narrow20_q1r_wbl  1e15
rnarrow20_q1r_wblb  narrow20_q1r_wblb_s narrow20_q1r_wblb 1e15

* Stored values
.ic v(xbitcell_q0h.q)=0     v(xbitcell_q0h.qb)={vdd}
.ic v(xbitcell_q1h.q)={vdd} v(xbitcell_q1h.qb)=0
.ic v(xbitcell_q0r.q)=0     v(xbitcell_q0r.qb)={vdd}
.ic v(xbitcell_q1r.q)={vdd} v(xbitcell_q1r.qb)=0
.ic v(xnarrow_q0h.q)=0      v(xnarrow_q0h.qb)={vdd}
.ic v(xnarrow_q1h.q)={vdd}  v(xnarrow_q1h.qb)=0
.ic v(xnarrow_q0r.q)=0      v(xnarrow_q0r.qb)={vdd}
.ic v(xnarrow_q1r.q)={vdd}  v(xnarrow_q1r.qb)=0
.ic v(xnarrow20_q0h.q)=0     v(xnarrow20_q0h.qb)={vdd}
.ic v(xnarrow20_q1h.q)={vdd} v(xnarrow20_q1h.qb)=0
.ic v(xnarrow20_q0r.q)=0     v(xnarrow20_q0r.qb)={vdd}
.ic v(xnarrow20_q1r.q)={vdd} v(xnarrow20_q1r.qb)=0

* ---------------------------------------------------------------------------
* Single devices, off, drain at vdd
* ---------------------------------------------------------------------------

vn15   dn15  0 {vdd}
vn20   dn20  0 {vdd}
vn30   dn30  0 {vdd}
vn40   dn40  0 {vdd}
vn80   dn80  0 {vdd}
vnst   dnst  0 {vdd}
vp40   dp40  0 0
vp100  dp100 0 0
vpsup  psup  0 {vdd}
xn15   dn15  0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xn20   dn20  0 0 0 sg13_lv_nmos w=0.20u l=0.13u
xn30   dn30  0 0 0 sg13_lv_nmos w=0.30u l=0.13u
xn40   dn40  0 0 0 sg13_lv_nmos w=0.40u l=0.13u
xn80   dn80  0 0 0 sg13_lv_nmos w=0.80u l=0.13u
xnst1  dnst  0 nst 0 sg13_lv_nmos w=0.40u l=0.13u
xnst2  nst   0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xp40   dp40  psup psup psup sg13_lv_pmos w=0.15u l=0.40u
xp100  dp100 psup psup psup sg13_lv_pmos w=0.15u l=1.0u

* ---------------------------------------------------------------------------
* Currents
* ---------------------------------------------------------------------------

* The transient starts from the stored values and runs 2 us, and every
* current is its average over the second microsecond. The operating point's
* currents are printed beside it, as op figures.
.control
set num_threads=1

op
foreach cell bitcell narrow narrow20
  foreach state q0h q1h q0r q1r
    foreach path vdda wbl wblb rbl
      let current = -1e9 * i(v{$cell}_{$state}_{$path})
      echo "{$cell}_{$state}_{$path}_op_na = $&current"
    end
  end
end
foreach device n15 n20 n30 n40 n80 nst
  let current = -1e9 * i(v{$device})
  echo "off_{$device}_na = $&current"
end
foreach device p40 p100
  let current = 1e9 * i(v{$device})
  echo "off_{$device}_na = $&current"
end

tran 1n 2u
foreach cell bitcell narrow narrow20
  foreach state q0h q1h q0r q1r
    let total = 0
    foreach path vdda wbl wblb rbl
      meas tran average avg i(v{$cell}_{$state}_{$path}) from=1u to=2u
      let current = -1e9 * average
      let total = total + current
      echo "{$cell}_{$state}_{$path}_na = $&current"
    end
    echo "{$cell}_{$state}_total_na = $&total"
    meas tran level find v({$cell}_{$state}_wbl) at=2u
    echo "{$cell}_{$state}_wbl_v = $&level"
    meas tran level find v({$cell}_{$state}_wblb) at=2u
    echo "{$cell}_{$state}_wblb_v = $&level"
    meas tran level find v(x{$cell}_{$state}.q) at=2u
    echo "{$cell}_{$state}_q_v = $&level"
  end
end
rusage totiter
.endc

.end
