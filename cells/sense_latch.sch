v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_latch.sch -- skewed-inverter sense stage and output latch} -400 -520 0 0 0.4 0.4 {}
T {skewed sense inverter} -400 -440 0 0 0.3 0.3 {}
T {wide PMOS, narrow long NMOS: trip near 0.7 VDD} -400 -420 0 0 0.2 0.2 {}
T {RBL keeper} 60 -440 0 0 0.3 0.3 {}
T {long channel: a few uA, well under one cell's read current} 60 -420 0 0 0.2 0.2 {}
T {RCLK inverse} -400 -120 0 0 0.3 0.3 {}
T {latch, transparent while RCLK is high} 60 -120 0 0 0.3 0.3 {}
T {X holds the inverse of Q} 60 -100 0 0 0.2 0.2 {}
T {output driver for an inv_1 and 10 fF} -400 300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -480 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -380 -460 0 0 {name=p2 lab=RCLK}
C {devices/opin.sym} -380 -440 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -380 -420 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -380 -400 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -340 0 0 {name=MPSEN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -340 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -310 0 0 {name=l3 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -280 -340 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=MNSEN
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l5 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l6 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -240 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -340 0 0 {name=MPKEEP
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l9 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l11 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -40 0 0 {name=MPCKB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -40 0 0 {name=l13 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -10 0 0 {name=l15 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} -280 -40 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MNCKB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 60 0 0 {name=l17 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} -280 30 0 0 {name=l18 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} -280 90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MNPASS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l21 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l22 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 120 -10 0 0 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MPPASS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l25 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l26 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPFB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 100 0 0 {name=l29 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 0 {name=l31 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 100 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MNFB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 200 0 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 120 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=MPFBT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 40 0 0 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 10 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 70 0 0 {name=l39 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 320 40 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=MPFBC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 140 0 0 {name=l41 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 320 110 0 0 {name=l42 sig_type=std_logic lab=FBP}
C {devices/lab_pin.sym} 320 170 0 0 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 320 140 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNFBC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 240 0 0 {name=l45 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 320 210 0 0 {name=l46 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l47 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 320 240 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=MNFBT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 340 0 0 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 310 0 0 {name=l50 sig_type=std_logic lab=FBN}
C {devices/lab_pin.sym} 320 370 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 340 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 360 0 0 {name=MPOUT
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 360 0 0 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 330 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 390 0 0 {name=l55 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -280 360 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 460 0 0 {name=MNOUT
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 460 0 0 {name=l57 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 430 0 0 {name=l58 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -280 490 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 460 0 0 {name=l60 sig_type=std_logic lab=VSS}
