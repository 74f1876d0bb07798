v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver.sch -- read and write wordline AND drivers} -400 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -380 -280 0 0 {name=p2 lab=RCLK}
C {devices/ipin.sym} -380 -260 0 0 {name=p3 lab=WCLK}
C {devices/opin.sym} -380 -240 0 0 {name=p4 lab=RWL}
C {devices/opin.sym} -380 -220 0 0 {name=p5 lab=WWL}
C {devices/iopin.sym} -380 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -180 0 0 {name=p7 lab=VSS}
T {read wordline} -40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MRPC
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l1 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {NAND pull-up, small load} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MRPS
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {NAND pull-up, small load} 100 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MRNC
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {clock near the output, it arrives last} 100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MRNS
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2 x a single device, series stack} 100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MRIP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 240 0 0 {name=l17 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 210 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {RWL rise, 40 fF in under 60 ps at tt} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MRIN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 380 0 0 {name=l21 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 350 0 1 {name=l22 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 20 410 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {fast RWL fall before the next SEL} 100 370 0 0 0.2 0.2 {}
T {write wordline} 660 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=MWPC
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l25 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l27 sig_type=std_logic lab=WN}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {NAND pull-up, small load} 800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MWPS
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l29 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l31 sig_type=std_logic lab=WN}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {NAND pull-up, small load} 800 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MWNC
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l33 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l34 sig_type=std_logic lab=WN}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l35 sig_type=std_logic lab=WX}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {clock near the output, it arrives last} 800 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MWNS
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 100 0 0 {name=l37 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 720 70 0 1 {name=l38 sig_type=std_logic lab=WX}
C {devices/lab_pin.sym} 720 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2 x a single device, series stack} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MWIP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 240 0 0 {name=l41 sig_type=std_logic lab=WN}
C {devices/lab_pin.sym} 720 210 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 270 0 1 {name=l43 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 720 240 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {WWL rise, 50 fF in under 70 ps at tt} 800 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=MWIN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 380 0 0 {name=l45 sig_type=std_logic lab=WN}
C {devices/lab_pin.sym} 720 350 0 1 {name=l46 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 720 410 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 380 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {fast WWL fall before PU_N and D_L} 800 370 0 0 0.2 0.2 {}
