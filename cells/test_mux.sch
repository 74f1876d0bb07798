v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_mux.sch -- two-way transmission-gate input mux} -400 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=F}
C {devices/ipin.sym} -380 -280 0 0 {name=p2 lab=T}
C {devices/ipin.sym} -380 -260 0 0 {name=p3 lab=TEST_EN}
C {devices/opin.sym} -380 -240 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -200 0 0 {name=p6 lab=VSS}
T {select inverter} -40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MENP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l1 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, drives two gates} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MENN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, drives two gates} 100 -190 0 0 0.2 0.2 {}
T {test path} 660 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=MTN
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l9 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l10 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l11 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {TG with TP, about 4 kohm, sets D to S of the latch} 800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MTP
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l14 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l15 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {1.5 x TN, balances the two edges} 800 -190 0 0 0.2 0.2 {}
T {functional path} 1360 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -320 0 0 {name=MFN
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l18 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l19 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {TG with FP, about 4 kohm, sets D to S of the latch} 1500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MFP
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l21 sig_type=std_logic lab=TEST_EN}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l22 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l23 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {1.5 x FN, balances the two edges} 1500 -190 0 0 0.2 0.2 {}
