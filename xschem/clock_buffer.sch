v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -180 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p_IN lab=IN}
C {opin.sym} -400 -140 0 1 {name=p_OUT lab=OUT}
C {opin.sym} -400 -120 0 1 {name=p_OUTB lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mfirst_p
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=common}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mfirst_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {small, shared by both paths} 160 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mtrue1_p
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 390 0 1 {name=l10 sig_type=std_logic lab=true1}
C {lab_pin.sym} -20 360 0 0 {name=l11 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 360 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Mtrue1_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l13 sig_type=std_logic lab=true1}
C {lab_pin.sym} 20 490 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 460 0 0 {name=l15 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 460 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {four inversions to OUT} 160 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=Mtrue2_p
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 590 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 650 0 1 {name=l18 sig_type=std_logic lab=true2}
C {lab_pin.sym} -20 620 0 0 {name=l19 sig_type=std_logic lab=true1}
C {lab_pin.sym} 20 620 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mtrue2_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 1 {name=l21 sig_type=std_logic lab=true2}
C {lab_pin.sym} 20 750 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l23 sig_type=std_logic lab=true1}
C {lab_pin.sym} 20 720 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {steps up about three times} 160 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=Mtrue3_p
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 910 0 1 {name=l26 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 880 0 0 {name=l27 sig_type=std_logic lab=true2}
C {lab_pin.sym} 20 880 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=Mtrue3_n
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 950 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 1010 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 980 0 0 {name=l31 sig_type=std_logic lab=true2}
C {lab_pin.sym} 20 980 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {fingers of 5 um at most, since a wider PMOS finger loses drive in the models} 160 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=Mbar1_p
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1110 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1170 0 1 {name=l34 sig_type=std_logic lab=bar1}
C {lab_pin.sym} -20 1140 0 0 {name=l35 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 1140 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=Mbar1_n
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1210 0 1 {name=l37 sig_type=std_logic lab=bar1}
C {lab_pin.sym} 20 1270 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1240 0 0 {name=l39 sig_type=std_logic lab=common}
C {lab_pin.sym} 20 1240 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {NMOS and PMOS trimmed so the OUTB edges land within 10 ps of the OUT edges} 160 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mbar2_p
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l42 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -20 1400 0 0 {name=l43 sig_type=std_logic lab=bar1}
C {lab_pin.sym} 20 1400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mbar2_n
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l45 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 1530 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l47 sig_type=std_logic lab=bar1}
C {lab_pin.sym} 20 1500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {same output stage as OUT} 160 1420 0 0 0.3 0.3 {}
T {sized for 0.45 pF on each output: 31 slices at 8 fF, 165 fF of wire and 32 fF in the track-and-hold} -400 0 0 0 0.3 0.3 {}
