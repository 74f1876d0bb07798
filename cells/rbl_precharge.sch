v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=p3 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 20 0 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p10 lab=RBL}
C {devices/ipin.sym} -200 -80 0 0 {name=p11 lab=PRE_N}
C {devices/iopin.sym} -200 -60 0 0 {name=p12 lab=VDD}
