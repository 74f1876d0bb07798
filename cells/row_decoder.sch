v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_decoder.sch -- 4 to 16 row decoder, 2-bit predecode} -400 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -380 -280 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -380 -260 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} -380 -240 0 0 {name=p4 lab=A3}
C {devices/opin.sym} -380 -220 0 0 {name=p5 lab=SEL0}
C {devices/opin.sym} -380 -200 0 0 {name=p6 lab=SEL1}
C {devices/opin.sym} -380 -180 0 0 {name=p7 lab=SEL2}
C {devices/opin.sym} -380 -160 0 0 {name=p8 lab=SEL3}
C {devices/opin.sym} -380 -140 0 0 {name=p9 lab=SEL4}
C {devices/opin.sym} -380 -120 0 0 {name=p10 lab=SEL5}
C {devices/opin.sym} -380 -100 0 0 {name=p11 lab=SEL6}
C {devices/opin.sym} -380 -80 0 0 {name=p12 lab=SEL7}
C {devices/opin.sym} -380 -60 0 0 {name=p13 lab=SEL8}
C {devices/opin.sym} -380 -40 0 0 {name=p14 lab=SEL9}
C {devices/opin.sym} -380 -20 0 0 {name=p15 lab=SEL10}
C {devices/opin.sym} -380 0 0 0 {name=p16 lab=SEL11}
C {devices/opin.sym} -380 20 0 0 {name=p17 lab=SEL12}
C {devices/opin.sym} -380 40 0 0 {name=p18 lab=SEL13}
C {devices/opin.sym} -380 60 0 0 {name=p19 lab=SEL14}
C {devices/opin.sym} -380 80 0 0 {name=p20 lab=SEL15}
C {devices/iopin.sym} -380 100 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} -380 120 0 0 {name=p22 lab=VSS}
T {address complements} -40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MI0P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l1 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum, three gate loads} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MI0N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, three gate loads} 100 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MI1P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {minimum, three gate loads} 100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum, three gate loads} 100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MI2P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 240 0 0 {name=l17 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 20 210 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {minimum, three gate loads} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MI2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 380 0 0 {name=l21 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 20 350 0 1 {name=l22 sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 20 410 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum, three gate loads} 100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MI3P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 520 0 0 {name=l25 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 20 490 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=A3B}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {minimum, three gate loads} 100 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MI3N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 660 0 0 {name=l29 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 sig_type=std_logic lab=A3B}
C {devices/lab_pin.sym} 20 690 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum, three gate loads} 100 650 0 0 0.2 0.2 {}
T {predecode A1 A0, active low} 660 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=MLX0
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l33 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l34 sig_type=std_logic lab=XL0}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {shared by lines 0 and 1} 800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=MLX1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l37 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l38 sig_type=std_logic lab=XL1}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {shared by lines 2 and 3} 800 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=ML0N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l41 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l42 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l43 sig_type=std_logic lab=XL0}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {series with the shared device} 800 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=ML0PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 100 0 0 {name=l45 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 720 70 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 130 0 1 {name=l47 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 720 100 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=ML0PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 240 0 0 {name=l49 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 720 210 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 270 0 1 {name=l51 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 720 240 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=ML1N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 380 0 0 {name=l53 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 720 350 0 1 {name=l54 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 720 410 0 1 {name=l55 sig_type=std_logic lab=XL0}
C {devices/lab_pin.sym} 720 380 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {series with the shared device} 800 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=ML1PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 520 0 0 {name=l57 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 720 490 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 550 0 1 {name=l59 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 720 520 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=ML1PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 660 0 0 {name=l61 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 720 630 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 690 0 1 {name=l63 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 720 660 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=ML2N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 800 0 0 {name=l65 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 720 770 0 1 {name=l66 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 720 830 0 1 {name=l67 sig_type=std_logic lab=XL1}
C {devices/lab_pin.sym} 720 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {series with the shared device} 800 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 940 0 0 {name=ML2PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 940 0 0 {name=l69 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 720 910 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 970 0 1 {name=l71 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 720 940 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1080 0 0 {name=ML2PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1080 0 0 {name=l73 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1110 0 1 {name=l75 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1220 0 0 {name=ML3N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1220 0 0 {name=l77 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 720 1190 0 1 {name=l78 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l79 sig_type=std_logic lab=XL1}
C {devices/lab_pin.sym} 720 1220 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {series with the shared device} 800 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1360 0 0 {name=ML3PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1360 0 0 {name=l81 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1390 0 1 {name=l83 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 720 1360 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=ML3PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l85 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l87 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 800 1490 0 0 0.2 0.2 {}
T {predecode A3 A2, active low} 1360 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -320 0 0 {name=MHX0
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l89 sig_type=std_logic lab=A3B}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l90 sig_type=std_logic lab=XH0}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {shared by lines 0 and 1} 1500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -180 0 0 {name=MHX1
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l93 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l94 sig_type=std_logic lab=XH1}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {shared by lines 2 and 3} 1500 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=MH0N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l97 sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l98 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l99 sig_type=std_logic lab=XH0}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {series with the shared device} 1500 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MH0PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l101 sig_type=std_logic lab=A3B}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l103 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MH0PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l105 sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l107 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MH1N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l109 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l110 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l111 sig_type=std_logic lab=XH0}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {series with the shared device} 1500 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MH1PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l113 sig_type=std_logic lab=A3B}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l115 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 660 0 0 {name=MH1PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l117 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l119 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MH2N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l121 sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l122 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l123 sig_type=std_logic lab=XH1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {series with the shared device} 1500 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 940 0 0 {name=MH2PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 940 0 0 {name=l125 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l127 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 1420 940 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=MH2PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l129 sig_type=std_logic lab=A2B}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l131 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1220 0 0 {name=MH3N
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1220 0 0 {name=l133 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1420 1190 0 1 {name=l134 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l135 sig_type=std_logic lab=XH1}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {series with the shared device} 1500 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1360 0 0 {name=MH3PH
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1360 0 0 {name=l137 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1390 0 1 {name=l139 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 1420 1360 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MH3PL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l141 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l143 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {drives four NOR inputs} 1500 1490 0 0 0.2 0.2 {}
T {rows 0 to 3} 2060 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -320 0 0 {name=MH0
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -320 0 0 {name=l145 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l147 sig_type=std_logic lab=YH0}
C {devices/lab_pin.sym} 2120 -320 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {top of the pull-up, shared by four rows} 2200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -180 0 0 {name=MS0P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=l149 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l150 sig_type=std_logic lab=YH0}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l151 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -40 0 0 {name=MS0NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l153 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l154 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MS0NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l157 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l158 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=MS1P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l161 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l162 sig_type=std_logic lab=YH0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l163 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 380 0 0 {name=MS1NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 380 0 0 {name=l165 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l166 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 380 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MS1NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l169 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l170 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=MS2P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l173 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l174 sig_type=std_logic lab=YH0}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l175 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MS2NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l177 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l178 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 940 0 0 {name=MS2NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 940 0 0 {name=l181 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l182 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 940 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=MS3P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l185 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l186 sig_type=std_logic lab=YH0}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l187 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2200 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1220 0 0 {name=MS3NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 1220 0 0 {name=l189 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 2120 1190 0 1 {name=l190 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1220 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1360 0 0 {name=MS3NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 1360 0 0 {name=l193 sig_type=std_logic lab=PHB0}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l194 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 2120 1390 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1360 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2200 1350 0 0 0.2 0.2 {}
T {rows 4 to 7} 2760 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -320 0 0 {name=MH1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -320 0 0 {name=l197 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 2820 -350 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -290 0 1 {name=l199 sig_type=std_logic lab=YH1}
C {devices/lab_pin.sym} 2820 -320 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {top of the pull-up, shared by four rows} 2900 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=MS4P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -180 0 0 {name=l201 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=l202 sig_type=std_logic lab=YH1}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l203 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2900 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -40 0 0 {name=MS4NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -40 0 0 {name=l205 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l206 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 2820 -10 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -40 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MS4NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l209 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l210 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MS5P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l213 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l214 sig_type=std_logic lab=YH1}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l215 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 2820 240 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2900 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 380 0 0 {name=MS5NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l217 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l218 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=MS5NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l221 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 2820 490 0 1 {name=l222 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 660 0 0 {name=MS6P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l225 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l226 sig_type=std_logic lab=YH1}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l227 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MS6NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l229 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l230 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 940 0 0 {name=MS6NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 940 0 0 {name=l233 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 2820 910 0 1 {name=l234 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 940 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1080 0 0 {name=MS7P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 1080 0 0 {name=l237 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 2820 1050 0 1 {name=l238 sig_type=std_logic lab=YH1}
C {devices/lab_pin.sym} 2820 1110 0 1 {name=l239 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 2820 1080 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 2900 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1220 0 0 {name=MS7NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 1220 0 0 {name=l241 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 2820 1190 0 1 {name=l242 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 2820 1250 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 1220 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1360 0 0 {name=MS7NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 1360 0 0 {name=l245 sig_type=std_logic lab=PHB1}
C {devices/lab_pin.sym} 2820 1330 0 1 {name=l246 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 2820 1390 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 1360 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 2900 1350 0 0 0.2 0.2 {}
T {rows 8 to 11} 3460 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -320 0 0 {name=MH2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -320 0 0 {name=l249 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 3520 -350 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 -290 0 1 {name=l251 sig_type=std_logic lab=YH2}
C {devices/lab_pin.sym} 3520 -320 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {top of the pull-up, shared by four rows} 3600 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -180 0 0 {name=MS8P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -180 0 0 {name=l253 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 3520 -210 0 1 {name=l254 sig_type=std_logic lab=YH2}
C {devices/lab_pin.sym} 3520 -150 0 1 {name=l255 sig_type=std_logic lab=SEL8}
C {devices/lab_pin.sym} 3520 -180 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 3600 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -40 0 0 {name=MS8NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -40 0 0 {name=l257 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l258 sig_type=std_logic lab=SEL8}
C {devices/lab_pin.sym} 3520 -10 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 -40 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MS8NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l261 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l262 sig_type=std_logic lab=SEL8}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 240 0 0 {name=MS9P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 240 0 0 {name=l265 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l266 sig_type=std_logic lab=YH2}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l267 sig_type=std_logic lab=SEL9}
C {devices/lab_pin.sym} 3520 240 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 3600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 380 0 0 {name=MS9NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 380 0 0 {name=l269 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 3520 350 0 1 {name=l270 sig_type=std_logic lab=SEL9}
C {devices/lab_pin.sym} 3520 410 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 380 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 520 0 0 {name=MS9NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 520 0 0 {name=l273 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 3520 490 0 1 {name=l274 sig_type=std_logic lab=SEL9}
C {devices/lab_pin.sym} 3520 550 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 520 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 660 0 0 {name=MS10P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l277 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l278 sig_type=std_logic lab=YH2}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l279 sig_type=std_logic lab=SEL10}
C {devices/lab_pin.sym} 3520 660 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 3600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=MS10NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l281 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l282 sig_type=std_logic lab=SEL10}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 940 0 0 {name=MS10NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 940 0 0 {name=l285 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 3520 910 0 1 {name=l286 sig_type=std_logic lab=SEL10}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 940 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1080 0 0 {name=MS11P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 1080 0 0 {name=l289 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 3520 1050 0 1 {name=l290 sig_type=std_logic lab=YH2}
C {devices/lab_pin.sym} 3520 1110 0 1 {name=l291 sig_type=std_logic lab=SEL11}
C {devices/lab_pin.sym} 3520 1080 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 3600 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1220 0 0 {name=MS11NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 1220 0 0 {name=l293 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 3520 1190 0 1 {name=l294 sig_type=std_logic lab=SEL11}
C {devices/lab_pin.sym} 3520 1250 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 1220 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1360 0 0 {name=MS11NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 1360 0 0 {name=l297 sig_type=std_logic lab=PHB2}
C {devices/lab_pin.sym} 3520 1330 0 1 {name=l298 sig_type=std_logic lab=SEL11}
C {devices/lab_pin.sym} 3520 1390 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 1360 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 3600 1350 0 0 0.2 0.2 {}
T {rows 12 to 15} 4160 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -320 0 0 {name=MH3
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -320 0 0 {name=l301 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 4220 -350 0 1 {name=l302 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 -290 0 1 {name=l303 sig_type=std_logic lab=YH3}
C {devices/lab_pin.sym} 4220 -320 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {top of the pull-up, shared by four rows} 4300 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -180 0 0 {name=MS12P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -180 0 0 {name=l305 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 4220 -210 0 1 {name=l306 sig_type=std_logic lab=YH3}
C {devices/lab_pin.sym} 4220 -150 0 1 {name=l307 sig_type=std_logic lab=SEL12}
C {devices/lab_pin.sym} 4220 -180 0 1 {name=l308 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 4300 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -40 0 0 {name=MS12NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -40 0 0 {name=l309 sig_type=std_logic lab=PLB0}
C {devices/lab_pin.sym} 4220 -70 0 1 {name=l310 sig_type=std_logic lab=SEL12}
C {devices/lab_pin.sym} 4220 -10 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 -40 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MS12NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l313 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 4220 70 0 1 {name=l314 sig_type=std_logic lab=SEL12}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 240 0 0 {name=MS13P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 240 0 0 {name=l317 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l318 sig_type=std_logic lab=YH3}
C {devices/lab_pin.sym} 4220 270 0 1 {name=l319 sig_type=std_logic lab=SEL13}
C {devices/lab_pin.sym} 4220 240 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 4300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 380 0 0 {name=MS13NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 380 0 0 {name=l321 sig_type=std_logic lab=PLB1}
C {devices/lab_pin.sym} 4220 350 0 1 {name=l322 sig_type=std_logic lab=SEL13}
C {devices/lab_pin.sym} 4220 410 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 380 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 520 0 0 {name=MS13NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 520 0 0 {name=l325 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 4220 490 0 1 {name=l326 sig_type=std_logic lab=SEL13}
C {devices/lab_pin.sym} 4220 550 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 520 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 660 0 0 {name=MS14P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 660 0 0 {name=l329 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l330 sig_type=std_logic lab=YH3}
C {devices/lab_pin.sym} 4220 690 0 1 {name=l331 sig_type=std_logic lab=SEL14}
C {devices/lab_pin.sym} 4220 660 0 1 {name=l332 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 4300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MS14NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l333 sig_type=std_logic lab=PLB2}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l334 sig_type=std_logic lab=SEL14}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 940 0 0 {name=MS14NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 940 0 0 {name=l337 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 4220 910 0 1 {name=l338 sig_type=std_logic lab=SEL14}
C {devices/lab_pin.sym} 4220 970 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 940 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1080 0 0 {name=MS15P
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 1080 0 0 {name=l341 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 4220 1050 0 1 {name=l342 sig_type=std_logic lab=YH3}
C {devices/lab_pin.sym} 4220 1110 0 1 {name=l343 sig_type=std_logic lab=SEL15}
C {devices/lab_pin.sym} 4220 1080 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {series pull-up, one wl_driver load} 4300 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1220 0 0 {name=MS15NL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 1220 0 0 {name=l345 sig_type=std_logic lab=PLB3}
C {devices/lab_pin.sym} 4220 1190 0 1 {name=l346 sig_type=std_logic lab=SEL15}
C {devices/lab_pin.sym} 4220 1250 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 1220 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1360 0 0 {name=MS15NH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 1360 0 0 {name=l349 sig_type=std_logic lab=PHB3}
C {devices/lab_pin.sym} 4220 1330 0 1 {name=l350 sig_type=std_logic lab=SEL15}
C {devices/lab_pin.sym} 4220 1390 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 1360 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {minimum, SEL falls fast enough} 4300 1350 0 0 0.2 0.2 {}
