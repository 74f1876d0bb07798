v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch -- read-decoupled 8T bit cell} -400 -420 0 0 0.4 0.4 {}
T {storage latch} -400 -340 0 0 0.3 0.3 {}
T {PU: 0.40 um long, so a pass gate overpowers it in a write at the cold corners} 160 -280 0 0 0.2 0.2 {}
T {PD: 1.5 x pass gate; a wider one leaks more at ff_hot and writes harder} 160 -120 0 0 0.2 0.2 {}
T {PG: sets the write margin against PU} 160 60 0 0 0.2 0.2 {}
T {read stack} -400 200 0 0 0.3 0.3 {}
T {RD, RA: 0.4 um gives >15 uA read current at ss_cold} 160 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -300 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -380 -280 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -380 -260 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -380 -240 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -380 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPUL
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=MPUR
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l7 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MPDL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l9 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MPDR
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 120 -110 0 0 {name=l14 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MPGL
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 80 0 0 {name=l17 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 20 50 0 0 {name=l18 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 20 110 0 0 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 80 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MPGR
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 80 0 0 {name=l21 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 120 50 0 0 {name=l22 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 120 110 0 0 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 80 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MRA
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MRD
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 380 0 0 {name=l29 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 350 0 0 {name=l30 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 20 410 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 0 0 {name=l32 sig_type=std_logic lab=VSS}
