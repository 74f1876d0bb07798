v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch -- NMOS write driver with PMOS bitline pull-ups} -400 -420 0 0 0.4 0.4 {}
T {data inverter} -400 -320 0 0 0.3 0.3 {}
T {pull-downs} 60 -420 0 0 0.3 0.3 {}
T {0.6 um: WBL below 0.1 V in 1 ns at ss_cold through the stack} 260 -300 0 0 0.2 0.2 {}
T {shared enable foot, twice a data device} 260 -120 0 0 0.2 0.2 {}
T {pull-ups: restore WBL, WBLB in the low phase} 60 100 0 0 0.3 0.3 {}
T {0.4 um: full swing back within 2 ns} 260 180 0 0 0.2 0.2 {}
T {hold pull-ups: the side not pulled low stays at VDD through the write} 60 300 0 0 0.3 0.3 {}
T {0.4 um: holds the bitline against WWL coupling and the cell's 0 node} 260 380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -380 0 0 {name=p1 lab=WBL}
C {devices/iopin.sym} -380 -360 0 0 {name=p2 lab=WBLB}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -380 -320 0 0 {name=p4 lab=WCLK}
C {devices/ipin.sym} -380 -300 0 0 {name=p5 lab=PU_N}
C {devices/iopin.sym} -380 -280 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -260 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -180 0 0 {name=MPINV
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -180 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l3 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=MNINV
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l6 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MNBL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l9 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l10 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l11 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MNBLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l14 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l15 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -120 0 0 {name=MNEN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 130 -120 0 0 {name=l17 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l18 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 170 -90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 -120 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 180 0 0 {name=MPBL
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 180 0 0 {name=l21 sig_type=std_logic lab=PU_N}
C {devices/lab_pin.sym} 120 150 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 210 0 0 {name=l23 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 120 180 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=MPBLB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 180 0 0 {name=l25 sig_type=std_logic lab=PU_N}
C {devices/lab_pin.sym} 220 150 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 210 0 0 {name=l27 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 220 180 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 380 0 0 {name=MPHBL
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 380 0 0 {name=l29 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 120 350 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 410 0 0 {name=l31 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 120 380 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 380 0 0 {name=MPHBLB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 380 0 0 {name=l33 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 350 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 410 0 0 {name=l35 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 220 380 0 0 {name=l36 sig_type=std_logic lab=VDD}
