v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -400 20 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -400 40 0 1 {name=p_IBIAS lab=IBIAS}
C {iopin.sym} -400 60 0 1 {name=p_VBP lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MMASTER
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l280 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l281 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l282 sig_type=std_logic lab=VDD}
T {master at half a tail, so 10 uA sets 20 uA in each tail} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RFILTER
w=1u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l283 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 300 30 0 0 {name=l284 sig_type=std_logic lab=VBP}
T {closes the diode, about 1 kohm} 360 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDECOUPLE
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l285 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 30 0 0 {name=l286 sig_type=std_logic lab=VDD}
T {2.4 pF beside the 31 pF of the slices} 660 -20 0 0 0.3 0.3 {}
