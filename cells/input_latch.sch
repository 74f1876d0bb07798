v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_latch.sch -- transparent-low latch, storage nodes S and SB} -400 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -380 -280 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -380 -260 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -380 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=VSS}
T {clock inverter} -40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MCKP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, drives two gates} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MCKN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, drives two gates} 100 -190 0 0 0.2 0.2 {}
T {input gate, open while CLK is low} 660 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=MIN
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l10 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l11 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {TG, writes S against no keeper} 800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MIP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l14 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l15 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {TG, passes the high level} 800 -190 0 0 0.2 0.2 {}
T {storage, S holds the level of Q} 1360 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -320 0 0 {name=MSP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l17 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l19 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {minimum, loads S lightly} 1500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=MSN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l21 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l22 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum, loads S lightly} 1500 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -40 0 0 {name=MKP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l25 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l27 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {keeper, only loads S and SB} 1500 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MKP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l29 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l30 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l31 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {keeper, off while CLK is low} 1500 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MKN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l34 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l35 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeper, off while CLK is low} 1500 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MKN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l37 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l38 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {keeper, only loads S and SB} 1500 370 0 0 0.2 0.2 {}
T {output inverter} 2060 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -320 0 0 {name=MOP
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -320 0 0 {name=l41 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l43 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 -320 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives the decoder or clock_gen inputs} 2200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=MON
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=l45 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l46 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {drives the decoder or clock_gen inputs} 2200 -190 0 0 0.2 0.2 {}
