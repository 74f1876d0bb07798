v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_gen.sch -- array clocks, precharge and latch clock} -400 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -380 -280 0 0 {name=p2 lab=WE_L}
C {devices/opin.sym} -380 -260 0 0 {name=p3 lab=PRE_N}
C {devices/opin.sym} -380 -240 0 0 {name=p4 lab=RCLK}
C {devices/opin.sym} -380 -220 0 0 {name=p5 lab=WCLK}
C {devices/opin.sym} -380 -200 0 0 {name=p6 lab=PU_N}
C {devices/opin.sym} -380 -180 0 0 {name=p7 lab=LCLK}
C {devices/iopin.sym} -380 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -380 -140 0 0 {name=p9 lab=VSS}
T {read clock} -40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MBIP
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l1 sig_type=std_logic lab=WE_L}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MBIN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=WE_L}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 100 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MRAPA
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {sized for the RCLK inverter} 100 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MRAPB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {sized for the RCLK inverter} 100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MRANA
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 240 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 210 0 1 {name=l18 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {sized for the RCLK inverter} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MRANB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 380 0 0 {name=l21 sig_type=std_logic lab=WEB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l22 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 20 410 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {sized for the RCLK inverter} 100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MRIP
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 520 0 0 {name=l25 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 20 490 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {RCLK, 110 fF} 100 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MRIN
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 660 0 0 {name=l29 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 20 690 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {RCLK, 110 fF} 100 650 0 0 0.2 0.2 {}
T {write clock} 660 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=MWAPA
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l35 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {sized for the WCLK inverter} 800 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MWAPB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l37 sig_type=std_logic lab=WE_L}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l39 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {sized for the WCLK inverter} 800 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MWANA
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l42 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l43 sig_type=std_logic lab=WX}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sized for the WCLK inverter} 800 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MWANB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 100 0 0 {name=l45 sig_type=std_logic lab=WE_L}
C {devices/lab_pin.sym} 720 70 0 1 {name=l46 sig_type=std_logic lab=WX}
C {devices/lab_pin.sym} 720 130 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {sized for the WCLK inverter} 800 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MWIP
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 240 0 0 {name=l49 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 720 210 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 270 0 1 {name=l51 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 720 240 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {WCLK, 110 fF} 800 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=MWIN
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 380 0 0 {name=l53 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 720 350 0 1 {name=l54 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 720 410 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 380 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {WCLK, 110 fF} 800 370 0 0 0.2 0.2 {}
T {replica write wordline} 1360 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -320 0 0 {name=MPPC
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l57 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l59 sig_type=std_logic lab=REPB}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {as wl_driver} 1500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MPPS
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l63 sig_type=std_logic lab=REPB}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {as wl_driver, SEL tied high} 1500 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=MPNC
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l65 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l66 sig_type=std_logic lab=REPB}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l67 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as wl_driver} 1500 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MPNS
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l70 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as wl_driver, SEL tied high} 1500 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MPIP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l73 sig_type=std_logic lab=REPB}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l75 sig_type=std_logic lab=REPW}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {as wl_driver} 1500 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MPIN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l77 sig_type=std_logic lab=REPB}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l78 sig_type=std_logic lab=REPW}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as wl_driver} 1500 370 0 0 0.2 0.2 {}
T {write bitline pull-up gate} 2060 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -320 0 0 {name=MUPA
l=0.60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -320 0 0 {name=l81 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l83 sig_type=std_logic lab=UX}
C {devices/lab_pin.sym} 2120 -320 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {long, delays the PU_N fall} 2200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -180 0 0 {name=MUPB
l=0.60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=l85 sig_type=std_logic lab=REPW}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l86 sig_type=std_logic lab=UX}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l87 sig_type=std_logic lab=PUB}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {long, delays the PU_N fall} 2200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -40 0 0 {name=MUNA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l89 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l90 sig_type=std_logic lab=PUB}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {fast rising edge of the output} 2200 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MUNB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l93 sig_type=std_logic lab=REPW}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l94 sig_type=std_logic lab=PUB}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {fast rising edge of the output} 2200 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=MUIP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l97 sig_type=std_logic lab=PUB}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l99 sig_type=std_logic lab=PU_N}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {PU_N, 60 fF} 2200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 380 0 0 {name=MUIN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 380 0 0 {name=l101 sig_type=std_logic lab=PUB}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l102 sig_type=std_logic lab=PU_N}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 380 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {PU_N, 60 fF} 2200 370 0 0 0.2 0.2 {}
T {precharge gate} 2760 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -320 0 0 {name=MEPA
l=0.60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -320 0 0 {name=l105 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2820 -350 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -290 0 1 {name=l107 sig_type=std_logic lab=EX}
C {devices/lab_pin.sym} 2820 -320 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {long, delays the PRE_N fall} 2900 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=MEPB
l=0.60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -180 0 0 {name=l109 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=l110 sig_type=std_logic lab=EX}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l111 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {long, delays the PRE_N fall} 2900 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -40 0 0 {name=MENA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -40 0 0 {name=l113 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l114 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 2820 -10 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -40 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {fast rising edge of the output} 2900 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MENB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l117 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l118 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {fast rising edge of the output} 2900 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MEIP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l121 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l123 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2820 240 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {PRE_N, 45 fF} 2900 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 380 0 0 {name=MEIN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l125 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l126 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {PRE_N, 45 fF} 2900 370 0 0 0.2 0.2 {}
T {latch clock} 3460 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -320 0 0 {name=MLPA
l=0.60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -320 0 0 {name=l129 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 3520 -350 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 -290 0 1 {name=l131 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 3520 -320 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {long, delays the LCLK fall} 3600 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -180 0 0 {name=MLPB
l=0.60u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -180 0 0 {name=l133 sig_type=std_logic lab=PU_N}
C {devices/lab_pin.sym} 3520 -210 0 1 {name=l134 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 3520 -150 0 1 {name=l135 sig_type=std_logic lab=LCLKB}
C {devices/lab_pin.sym} 3520 -180 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {long, delays the LCLK fall} 3600 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -40 0 0 {name=MLNA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -40 0 0 {name=l137 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l138 sig_type=std_logic lab=LCLKB}
C {devices/lab_pin.sym} 3520 -10 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 -40 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {fast rising edge of the output} 3600 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MLNB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l141 sig_type=std_logic lab=PU_N}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l142 sig_type=std_logic lab=LCLKB}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {fast rising edge of the output} 3600 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 240 0 0 {name=MLIP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 240 0 0 {name=l145 sig_type=std_logic lab=LCLKB}
C {devices/lab_pin.sym} 3520 210 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l147 sig_type=std_logic lab=LCLK}
C {devices/lab_pin.sym} 3520 240 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {LCLK, 65 fF} 3600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 380 0 0 {name=MLIN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 380 0 0 {name=l149 sig_type=std_logic lab=LCLKB}
C {devices/lab_pin.sym} 3520 350 0 1 {name=l150 sig_type=std_logic lab=LCLK}
C {devices/lab_pin.sym} 3520 410 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 380 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {LCLK, 65 fF} 3600 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 -320 0 0 {name=CREP model=cparasitic C=45f spiceprefix=X}
C {devices/lab_pin.sym} 4200 -350 0 1 {name=l153 sig_type=std_logic lab=REPW}
C {devices/lab_pin.sym} 4200 -290 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {replica WWL load, 32 pass gates and wire} 4300 -330 0 0 0.2 0.2 {}
