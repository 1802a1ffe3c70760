v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -400 20 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} -400 40 0 1 {name=p_INP lab=INP}
C {ipin.sym} -400 60 0 1 {name=p_INN lab=INN}
C {ipin.sym} -400 80 0 1 {name=p_REFP lab=REFP}
C {ipin.sym} -400 100 0 1 {name=p_REFN lab=REFN}
C {ipin.sym} -400 120 0 1 {name=p_VBP lab=VBP}
C {ipin.sym} -400 140 0 1 {name=p_CLK lab=CLK}
C {ipin.sym} -400 160 0 1 {name=p_WAKE lab=WAKE}
C {ipin.sym} -400 180 0 1 {name=p_LATCH lab=LATCH}
C {ipin.sym} -400 200 0 1 {name=p_TRIM0 lab=TRIM0}
C {ipin.sym} -400 220 0 1 {name=p_TRIM1 lab=TRIM1}
C {ipin.sym} -400 240 0 1 {name=p_TRIM2 lab=TRIM2}
C {ipin.sym} -400 260 0 1 {name=p_TRIM3 lab=TRIM3}
C {opin.sym} -400 280 0 0 {name=p_OUT lab=OUT}
C {opin.sym} -400 300 0 0 {name=p_OUTB lab=OUTB}
T {local clock buffers, the CLK inverter sized as the load the track-and-hold expects} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCLK1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MCLK1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCLK2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=clock_buffered}
C {lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MCLK2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l13 sig_type=std_logic lab=clock_buffered}
C {lab_pin.sym} 220 190 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 160 0 0 {name=l15 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 220 160 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MWAKE1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l18 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MWAKE1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 0 {name=l21 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 420 190 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 160 0 0 {name=l23 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 420 160 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MWAKE2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l26 sig_type=std_logic lab=wake_buffered}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MWAKE2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 0 {name=l29 sig_type=std_logic lab=wake_buffered}
C {lab_pin.sym} 620 190 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l31 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 620 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MLATCH1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l34 sig_type=std_logic lab=latch_bar}
C {lab_pin.sym} 780 0 0 0 {name=l35 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 820 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MLATCH1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 0 {name=l37 sig_type=std_logic lab=latch_bar}
C {lab_pin.sym} 820 190 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 160 0 0 {name=l39 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 820 160 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {input devices W=28u L=0.36u in eight fingers of 3.5 um, wide for gm/ID near 19 at typ, so the loads refer less offset, n-well at VDD so a pair near 0 V stays saturated} -60 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MA_INP
l=0.36u
w=28u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 520 0 0 {name=l41 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 20 580 0 0 {name=l42 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} -20 550 0 0 {name=l43 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 550 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MA_REFP
l=0.36u
w=28u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 520 0 0 {name=l45 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 220 580 0 0 {name=l46 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 180 550 0 0 {name=l47 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 220 550 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=MB_INN
l=0.36u
w=28u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 520 0 0 {name=l49 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 420 580 0 0 {name=l50 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 380 550 0 0 {name=l51 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 550 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=MB_REFN
l=0.36u
w=28u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 520 0 0 {name=l53 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 620 580 0 0 {name=l54 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 580 550 0 0 {name=l55 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 620 550 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {neutralising capacitors, each from a held input to the output opposite its device's drain, cancel the drain-gate charge that the outputs kick back into the hold lines} 800 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 550 0 0 {name=CNEUT_A
model=cap_cmim
w=2.25u
l=2.25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 520 0 0 {name=lneut0a sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 800 580 0 0 {name=lneut0b sig_type=std_logic lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1200 550 0 0 {name=CNEUT_B
model=cap_cmim
w=2.25u
l=2.25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 520 0 0 {name=lneut2a sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 1200 580 0 0 {name=lneut2b sig_type=std_logic lab=INN}
T {2.25u square, about 8 fF, a little under the input device's drain-gate charge, which bends the held lines least at every corner and leaves them about 2 % low by LATCH, none on the taps, which the 25 ohm ladder holds} 800 620 0 0 0.3 0.3 {}
T {tails of 22 uA awake at 2.2 times the master, standby devices of 0.2u for 0.5 uA, wide drain switches, sized to hold the drawn converter under 2 mW at typical} -60 820 0 0 0.3 0.3 {}
T {dummies with about a tail's gate area at 0.6 % of its current, drains swinging against the tail drains} -60 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MTAIL_A
l=0.5u
w=8.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 920 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 980 0 0 {name=l58 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -20 950 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 950 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 0 {name=MSWITCH_A
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 920 0 0 {name=l61 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 220 980 0 0 {name=l62 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 180 950 0 0 {name=l63 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 220 950 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 950 0 0 {name=MSTANDBY_A
l=0.5u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 920 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 980 0 0 {name=l66 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 380 950 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 950 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 950 0 0 {name=MDUMMY_A
l=7u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 920 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 980 0 0 {name=l70 sig_type=std_logic lab=dummy_a}
C {lab_pin.sym} 580 950 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 950 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1130 0 0 {name=MLIFT_A
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1100 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1160 0 0 {name=l74 sig_type=std_logic lab=dummy_a}
C {lab_pin.sym} 580 1130 0 0 {name=l75 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 620 1130 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1130 0 0 {name=MDROP_A
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1100 0 0 {name=l77 sig_type=std_logic lab=dummy_a}
C {lab_pin.sym} 420 1160 0 0 {name=l78 sig_type=std_logic lab=source_a}
C {lab_pin.sym} 380 1130 0 0 {name=l79 sig_type=std_logic lab=wake_buffered}
C {lab_pin.sym} 420 1130 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 780 1130 0 0 {name=CKICK_A
model=cap_cmim
w=1.7u
l=1.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 1100 0 0 {name=l81 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 1160 0 0 {name=l82 sig_type=std_logic lab=dummy_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 950 0 0 {name=MTAIL_B
l=0.5u
w=8.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 920 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 980 0 0 {name=l84 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 880 950 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 950 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=MSWITCH_B
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 920 0 0 {name=l87 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1120 980 0 0 {name=l88 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 1080 950 0 0 {name=l89 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 1120 950 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 950 0 0 {name=MSTANDBY_B
l=0.5u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 920 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 980 0 0 {name=l92 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 1280 950 0 0 {name=l93 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 950 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 950 0 0 {name=MDUMMY_B
l=7u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 920 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 980 0 0 {name=l96 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 1480 950 0 0 {name=l97 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 950 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1130 0 0 {name=MLIFT_B
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1100 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1160 0 0 {name=l100 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 1480 1130 0 0 {name=l101 sig_type=std_logic lab=wake_bar}
C {lab_pin.sym} 1520 1130 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1130 0 0 {name=MDROP_B
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1100 0 0 {name=l103 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 1320 1160 0 0 {name=l104 sig_type=std_logic lab=source_b}
C {lab_pin.sym} 1280 1130 0 0 {name=l105 sig_type=std_logic lab=wake_buffered}
C {lab_pin.sym} 1320 1130 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1680 1130 0 0 {name=CKICK_B
model=cap_cmim
w=1.7u
l=1.7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 1100 0 0 {name=l107 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 1160 0 0 {name=l108 sig_type=std_logic lab=dummy_b}
T {4.3 fF for the overlap charge the narrow dummy lacks} 1680 1170 0 0 0.3 0.3 {}
T {loads and cross pair of equal size, four fingers of 2.5u/0.5u each for a common centroid, W/L of 20 at the former gate area, so a fully steered output stays near 0.46 V at slow and an input device on a held line near 0 V stays out of triode} -60 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MLOAD_N
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 0 {name=l109 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 20 1630 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l111 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 20 1600 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MLOAD_P
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1570 0 0 {name=l113 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 220 1630 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1600 0 0 {name=l115 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 220 1600 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MCROSS_N
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1570 0 0 {name=l117 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 420 1630 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l119 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 420 1600 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MCROSS_P
l=0.5u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1570 0 0 {name=l121 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 620 1630 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1600 0 0 {name=l123 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 620 1600 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MEQUAL
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1570 0 0 {name=l125 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 920 1630 0 0 {name=l126 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 880 1600 0 0 {name=l127 sig_type=std_logic lab=clock_buffered}
C {lab_pin.sym} 920 1600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wide, so a full-scale input leaves a few mV at the sampling edge} 960 1660 0 0 0.3 0.3 {}
T {trim units of 1, 2, 4 and 8 equal fingers of 0.6u/4.2u, one instance a finger for a common-centroid row, about 0.28 uA each for a unit of 1.1 mV at typ, 1.0 mV at slow and 1.3 mV at fast, a set bit steering to preamp_p} -60 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2050 0 0 {name=MSTEER_N0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2020 0 0 {name=l133 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 220 2080 0 0 {name=l134 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 180 2050 0 0 {name=l135 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 220 2050 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2050 0 0 {name=MSTEER_N1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 2020 0 0 {name=l145 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 820 2080 0 0 {name=l146 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 780 2050 0 0 {name=l147 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 820 2050 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2050 0 0 {name=MSTEER_N2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2020 0 0 {name=l157 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1420 2080 0 0 {name=l158 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 1380 2050 0 0 {name=l159 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1420 2050 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2050 0 0 {name=MSTEER_N3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2020 0 0 {name=l169 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 2020 2080 0 0 {name=l170 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 1980 2050 0 0 {name=l171 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2020 2050 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {PMOS-input StrongARM, outputs and stack nodes reset low while LATCH is low, sized for a regeneration time constant of about 0.17 ns at slow on the drawn slice, where the decision nodes' wiring is still half their load} -60 2570 0 0 0.3 0.3 {}
T {two 2u fingers at the ends of the
StrongARM row, so that no row lies
between its PMOS and NMOS halves.
In triode, 11 mV across at slow} -40 2760 0 0 0.2 0.2 {}
T {0.36u rather than 0.5u, for 8.6 uA
into each stack at slow where 0.5u
gave 4 uA, and less gate on the
preamplifier outputs. 1.44 um2,
1.8 mV of VT sigma} 160 2760 0 0 0.2 0.2 {}
T {shortest PMOS, with the most gm for
its gate area in the 0.6 V left at
slow, 145 uS at 7.4 uA and gm/ID 20.
0.39 um2, 3.5 mV of VT sigma against
4.3 mV at 1u/0.26u} 560 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MLATCH_TAIL
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2670 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2730 0 0 {name=l194 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} -20 2700 0 0 {name=l195 sig_type=std_logic lab=latch_bar}
C {lab_pin.sym} 20 2700 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2700 0 0 {name=MLATCH_N
l=0.36u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2670 0 0 {name=l197 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 220 2730 0 0 {name=l198 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 180 2700 0 0 {name=l199 sig_type=std_logic lab=preamp_n}
C {lab_pin.sym} 220 2700 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=MLATCH_P
l=0.36u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2670 0 0 {name=l201 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 420 2730 0 0 {name=l202 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 380 2700 0 0 {name=l203 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 420 2700 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=MREGEN_PP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2670 0 0 {name=l205 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 620 2730 0 0 {name=l206 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 580 2700 0 0 {name=l207 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 620 2700 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MREGEN_PN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 2670 0 0 {name=l209 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 820 2730 0 0 {name=l210 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 780 2700 0 0 {name=l211 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 820 2700 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2900 0 0 {name=MREGEN_NP
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2870 0 0 {name=l213 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 620 2930 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2900 0 0 {name=l215 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 620 2900 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2900 0 0 {name=MREGEN_NN
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2870 0 0 {name=l217 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 820 2930 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2900 0 0 {name=l219 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 820 2900 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2900 0 0 {name=MRESET0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2870 0 0 {name=l221 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 1020 2930 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2900 0 0 {name=l223 sig_type=std_logic lab=latch_bar}
C {lab_pin.sym} 1020 2900 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2900 0 0 {name=MRESET1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2870 0 0 {name=l225 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 1220 2930 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2900 0 0 {name=l227 sig_type=std_logic lab=latch_bar}
C {lab_pin.sym} 1220 2900 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2900 0 0 {name=MRESET2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2870 0 0 {name=l229 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1420 2930 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 2900 0 0 {name=l231 sig_type=std_logic lab=latch_bar}
C {lab_pin.sym} 1420 2900 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2900 0 0 {name=MRESET3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2870 0 0 {name=l233 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1620 2930 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2900 0 0 {name=l235 sig_type=std_logic lab=latch_bar}
C {lab_pin.sym} 1620 2900 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {0.3u, where VT at -40 C is 0.42 V
against 0.53 V at 0.13u, with under
half the gate capacitance per width
of 0.5u. 130 uS at 5.5 uA at slow.
0.9 um2, 4.1 mV of VT sigma against
5.5 mV at 1u/0.5u} 560 2960 0 0 0.2 0.2 {}
T {minimum width, the least drain on
the nodes that they clear while
LATCH is low} 960 2960 0 0 0.2 0.2 {}
T {NOR latch holds the decision through the StrongARM reset until the encoder takes THERM on the next CLK fall} -60 3170 0 0 0.3 0.3 {}
T {input devices at half their
former width, since THERM is taken
12.5 ns after LATCH falls, so that
each decision node carries about
3 fF less} 1200 3280 0 0 0.2 0.2 {}
T {cross pair kept at 2u and 1u,
for the SR latch's own time
constant of 0.43 ns at slow} 1200 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MNOR0_PA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3270 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3330 0 0 {name=l238 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} -20 3300 0 0 {name=l239 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 20 3300 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3300 0 0 {name=MNOR0_PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 3270 0 0 {name=l241 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 220 3330 0 0 {name=l242 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 3300 0 0 {name=l243 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 220 3300 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MNOR0_NA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3470 0 0 {name=l245 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 3530 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3500 0 0 {name=l247 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 20 3500 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3500 0 0 {name=MNOR0_NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 3470 0 0 {name=l249 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 3530 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 3500 0 0 {name=l251 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 220 3500 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=MNOR1_PA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 3270 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3330 0 0 {name=l254 sig_type=std_logic lab=nor_outb}
C {lab_pin.sym} 780 3300 0 0 {name=l255 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 820 3300 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3300 0 0 {name=MNOR1_PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 3270 0 0 {name=l257 sig_type=std_logic lab=nor_outb}
C {lab_pin.sym} 1020 3330 0 0 {name=l258 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 980 3300 0 0 {name=l259 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 3300 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3500 0 0 {name=MNOR1_NA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 3470 0 0 {name=l261 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 3530 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3500 0 0 {name=l263 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 820 3500 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3500 0 0 {name=MNOR1_NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 3470 0 0 {name=l265 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1020 3530 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 3500 0 0 {name=l267 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 3500 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CDECOUPLE
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 3870 0 0 {name=l269 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 3930 0 0 {name=l270 sig_type=std_logic lab=VDD}
T {local VBP decoupling, 1 pF} 60 3880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2050 0 0 {name=MUNIT0_1
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2020 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2080 0 0 {name=l280 sig_type=std_logic lab=unit0}
C {lab_pin.sym} -20 2050 0 0 {name=l281 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 2050 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2050 0 0 {name=MUNIT1_1
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2020 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2080 0 0 {name=l284 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 580 2050 0 0 {name=l285 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 2050 0 0 {name=l286 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2050 0 0 {name=MUNIT1_2
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2020 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2080 0 0 {name=l288 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1180 2050 0 0 {name=l289 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 2050 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2050 0 0 {name=MUNIT2_1
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2020 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2080 0 0 {name=l292 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1780 2050 0 0 {name=l293 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 2050 0 0 {name=l294 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MUNIT2_2
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2220 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2280 0 0 {name=l296 sig_type=std_logic lab=unit2}
C {lab_pin.sym} -20 2250 0 0 {name=l297 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 2250 0 0 {name=l298 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2250 0 0 {name=MUNIT2_3
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2220 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2280 0 0 {name=l300 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 180 2250 0 0 {name=l301 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 2250 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=MUNIT2_4
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2220 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2280 0 0 {name=l304 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 380 2250 0 0 {name=l305 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 2250 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2250 0 0 {name=MUNIT3_1
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2220 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2280 0 0 {name=l308 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 580 2250 0 0 {name=l309 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 2250 0 0 {name=l310 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2250 0 0 {name=MUNIT3_2
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 2220 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2280 0 0 {name=l312 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 780 2250 0 0 {name=l313 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 2250 0 0 {name=l314 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2250 0 0 {name=MUNIT3_3
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2220 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2280 0 0 {name=l316 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 980 2250 0 0 {name=l317 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 2250 0 0 {name=l318 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=MUNIT3_4
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2220 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2280 0 0 {name=l320 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1180 2250 0 0 {name=l321 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 2250 0 0 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2250 0 0 {name=MUNIT3_5
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2220 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2280 0 0 {name=l324 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1380 2250 0 0 {name=l325 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 2250 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2250 0 0 {name=MUNIT3_6
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2220 0 0 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2280 0 0 {name=l328 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1580 2250 0 0 {name=l329 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 2250 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2250 0 0 {name=MUNIT3_7
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2220 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2280 0 0 {name=l332 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1780 2250 0 0 {name=l333 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 2250 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2250 0 0 {name=MUNIT3_8
l=4.2u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2220 0 0 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2280 0 0 {name=l336 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1980 2250 0 0 {name=l337 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 2250 0 0 {name=l338 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2050 0 0 {name=MSTEER_P0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2020 0 0 {name=l339 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 420 2080 0 0 {name=l340 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 380 2050 0 0 {name=l341 sig_type=std_logic lab=trim0_bar}
C {lab_pin.sym} 420 2050 0 0 {name=l342 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2050 0 0 {name=MTRIM0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 2020 0 0 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2080 0 0 {name=l344 sig_type=std_logic lab=trim0_bar}
C {lab_pin.sym} 2780 2050 0 0 {name=l345 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2820 2050 0 0 {name=l346 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2250 0 0 {name=MTRIM0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 2220 0 0 {name=l347 sig_type=std_logic lab=trim0_bar}
C {lab_pin.sym} 2820 2280 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 2250 0 0 {name=l349 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2820 2250 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2050 0 0 {name=MSTEER_P1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2020 0 0 {name=l351 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1020 2080 0 0 {name=l352 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 980 2050 0 0 {name=l353 sig_type=std_logic lab=trim1_bar}
C {lab_pin.sym} 1020 2050 0 0 {name=l354 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2050 0 0 {name=MTRIM1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 2020 0 0 {name=l355 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 2080 0 0 {name=l356 sig_type=std_logic lab=trim1_bar}
C {lab_pin.sym} 2980 2050 0 0 {name=l357 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 3020 2050 0 0 {name=l358 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2250 0 0 {name=MTRIM1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 2220 0 0 {name=l359 sig_type=std_logic lab=trim1_bar}
C {lab_pin.sym} 3020 2280 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 2250 0 0 {name=l361 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 3020 2250 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2050 0 0 {name=MSTEER_P2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2020 0 0 {name=l363 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1620 2080 0 0 {name=l364 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 1580 2050 0 0 {name=l365 sig_type=std_logic lab=trim2_bar}
C {lab_pin.sym} 1620 2050 0 0 {name=l366 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2050 0 0 {name=MTRIM2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 2020 0 0 {name=l367 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 2080 0 0 {name=l368 sig_type=std_logic lab=trim2_bar}
C {lab_pin.sym} 3180 2050 0 0 {name=l369 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 3220 2050 0 0 {name=l370 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2250 0 0 {name=MTRIM2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 2220 0 0 {name=l371 sig_type=std_logic lab=trim2_bar}
C {lab_pin.sym} 3220 2280 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 2250 0 0 {name=l373 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 3220 2250 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2050 0 0 {name=MSTEER_P3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 2020 0 0 {name=l375 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 2220 2080 0 0 {name=l376 sig_type=std_logic lab=preamp_p}
C {lab_pin.sym} 2180 2050 0 0 {name=l377 sig_type=std_logic lab=trim3_bar}
C {lab_pin.sym} 2220 2050 0 0 {name=l378 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2050 0 0 {name=MTRIM3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 2020 0 0 {name=l379 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 2080 0 0 {name=l380 sig_type=std_logic lab=trim3_bar}
C {lab_pin.sym} 3380 2050 0 0 {name=l381 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 3420 2050 0 0 {name=l382 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2250 0 0 {name=MTRIM3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 2220 0 0 {name=l383 sig_type=std_logic lab=trim3_bar}
C {lab_pin.sym} 3420 2280 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 2250 0 0 {name=l385 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 3420 2250 0 0 {name=l386 sig_type=std_logic lab=VSS}
T {units feed the outputs at all times, so that their drains stay saturated and neither kick VBP nor dump charge into the outputs at the wake edge, for 1.4 uA more in standby} 2340 2160 0 0 0.3 0.3 {}
T {trim bit inverters, so that both steering switches are PMOS, which pass the unit current at slow where an NMOS switch to 0.5 V barely conducts} 2740 1960 0 0 0.3 0.3 {}
