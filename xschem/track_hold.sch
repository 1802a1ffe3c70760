v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -180 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p_INP lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p_INN lab=INN}
C {ipin.sym} -400 -120 0 0 {name=p_CLK lab=CLK}
C {opin.sym} -400 -100 0 1 {name=p_HOLDP lab=HOLDP}
C {opin.sym} -400 -80 0 1 {name=p_HOLDN lab=HOLDN}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=Mclock_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 130 0 1 {name=l2 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} -220 100 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -180 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=Mclock_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 170 0 1 {name=l5 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} -180 230 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 200 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -180 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {local inverter, 4/8 um, gives a sharp sampling edge to the four discharge gates} -360 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 400 0 0 {name=Mdelay_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 370 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 430 0 1 {name=l10 sig_type=std_logic lab=delayed}
C {lab_pin.sym} -220 400 0 0 {name=l11 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} -180 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=Mdelay_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 470 0 1 {name=l13 sig_type=std_logic lab=delayed}
C {lab_pin.sym} -180 530 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 500 0 0 {name=l15 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} -180 500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=Mreset_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 670 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 730 0 1 {name=l18 sig_type=std_logic lab=reset}
C {lab_pin.sym} -220 700 0 0 {name=l19 sig_type=std_logic lab=delayed}
C {lab_pin.sym} -180 700 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=Mreset_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 770 0 1 {name=l21 sig_type=std_logic lab=reset}
C {lab_pin.sym} -180 830 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 800 0 0 {name=l23 sig_type=std_logic lab=delayed}
C {lab_pin.sym} -180 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {weak first stage into a 3/6 um second stage, so the bottom plates are released about 0.2 ns after the track edge, once the gates are up} -360 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Msample_p
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l25 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 20 130 0 1 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 100 0 0 {name=l27 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {20 um in four fingers, about 40 ohm at typ and 60 ohm at slow against 3.2 pF of hold capacitor, comparator gates and wire} 160 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Minput_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 20 290 0 1 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 260 0 0 {name=l31 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {4 um keeps the bottom plate near the input while the gate finishes charging} 160 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=Mbottom_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=l33 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 20 450 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 420 0 0 {name=l35 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 420 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {6 um holds the bottom plate within 20 mV of VSS while the gate charges} 160 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=Mcharge_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 610 0 1 {name=l38 sig_type=std_logic lab=top_p}
C {lab_pin.sym} -20 580 0 0 {name=l39 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 580 0 1 {name=l40 sig_type=std_logic lab=top_p}
T {recharges the bootstrap capacitor in hold, and its gate on the boosted node shuts it in track} 160 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=Mtop_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 710 0 1 {name=l41 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 20 770 0 1 {name=l42 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -20 740 0 0 {name=l43 sig_type=std_logic lab=connect_p}
C {lab_pin.sym} 20 740 0 1 {name=l44 sig_type=std_logic lab=top_p}
T {1 um limits the charging current into the gate, so the bottom plate stays near VSS} 160 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mrelease_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l46 sig_type=std_logic lab=connect_p}
C {lab_pin.sym} -20 900 0 0 {name=l47 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 900 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {minimum load on CLK} 160 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=Mconnect_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 1 {name=l49 sig_type=std_logic lab=connect_p}
C {lab_pin.sym} 20 1090 0 1 {name=l50 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} -20 1060 0 0 {name=l51 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1060 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {ties the top switch gate to the bottom plate, so it never sees more than VDD} 160 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=Mcascode_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1190 0 1 {name=l53 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 1250 0 1 {name=l54 sig_type=std_logic lab=discharge_p}
C {lab_pin.sym} -20 1220 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {keeps the discharge device below VDD while the gate is boosted} 160 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=Mdischarge_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1350 0 1 {name=l57 sig_type=std_logic lab=discharge_p}
C {lab_pin.sym} 20 1410 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1380 0 0 {name=l59 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 20 1380 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {sets the fall of the gate at the sampling edge} 160 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=Cboot_p
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1510 0 0 {name=l61 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 0 1570 0 0 {name=l62 sig_type=std_logic lab=bottom_p}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=Chold_p
model=cap_cmim
w=25.7u
l=25.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1670 0 0 {name=l63 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 0 1730 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {0.3 pF lifts the gate about 0.85 VDD above the input} 160 1520 0 0 0.3 0.3 {}
T {1 pF a side, beside about 2 pF of comparator gates and neutralisers, so the array's kickback moves the held input less} 160 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=Msample_n
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 70 0 1 {name=l65 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1420 130 0 1 {name=l66 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1380 100 0 0 {name=l67 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1420 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=Minput_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 230 0 1 {name=l69 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 1420 290 0 1 {name=l70 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1380 260 0 0 {name=l71 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1420 260 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=Mbottom_n
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 390 0 1 {name=l73 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 1420 450 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 420 0 0 {name=l75 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1420 420 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 580 0 0 {name=Mcharge_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 550 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 610 0 1 {name=l78 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1380 580 0 0 {name=l79 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1420 580 0 1 {name=l80 sig_type=std_logic lab=top_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 740 0 0 {name=Mtop_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 710 0 1 {name=l81 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1420 770 0 1 {name=l82 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1380 740 0 0 {name=l83 sig_type=std_logic lab=connect_n}
C {lab_pin.sym} 1420 740 0 1 {name=l84 sig_type=std_logic lab=top_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=Mrelease_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 870 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 930 0 1 {name=l86 sig_type=std_logic lab=connect_n}
C {lab_pin.sym} 1380 900 0 0 {name=l87 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 900 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1060 0 0 {name=Mconnect_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1030 0 1 {name=l89 sig_type=std_logic lab=connect_n}
C {lab_pin.sym} 1420 1090 0 1 {name=l90 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 1380 1060 0 0 {name=l91 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 1060 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1220 0 0 {name=Mcascode_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1190 0 1 {name=l93 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1420 1250 0 1 {name=l94 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1380 1220 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1220 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1380 0 0 {name=Mdischarge_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1350 0 1 {name=l97 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1420 1410 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1380 0 0 {name=l99 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1420 1380 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1540 0 0 {name=Cboot_n
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 1510 0 0 {name=l101 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1400 1570 0 0 {name=l102 sig_type=std_logic lab=bottom_n}
C {sg13g2_pr/cap_cmim.sym} 1400 1700 0 0 {name=Chold_n
model=cap_cmim
w=25.7u
l=25.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 1670 0 0 {name=l103 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1400 1730 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {INN side, sized as the INP side} 1560 40 0 0 0.3 0.3 {}
