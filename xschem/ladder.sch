v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 1 {name=p_REFP lab=REFP}
C {iopin.sym} -200 -100 0 1 {name=p_REFN lab=REFN}
C {iopin.sym} -200 -80 0 1 {name=p_TAP1 lab=TAP1}
C {iopin.sym} -200 -60 0 1 {name=p_TAP2 lab=TAP2}
C {iopin.sym} -200 -40 0 1 {name=p_TAP3 lab=TAP3}
C {iopin.sym} -200 -20 0 1 {name=p_TAP4 lab=TAP4}
C {iopin.sym} -200 0 0 1 {name=p_TAP5 lab=TAP5}
C {iopin.sym} -200 20 0 1 {name=p_TAP6 lab=TAP6}
C {iopin.sym} -200 40 0 1 {name=p_TAP7 lab=TAP7}
C {iopin.sym} -200 60 0 1 {name=p_TAP8 lab=TAP8}
C {iopin.sym} -200 80 0 1 {name=p_TAP9 lab=TAP9}
C {iopin.sym} -200 100 0 1 {name=p_TAP10 lab=TAP10}
C {iopin.sym} -200 120 0 1 {name=p_TAP11 lab=TAP11}
C {iopin.sym} -200 140 0 1 {name=p_TAP12 lab=TAP12}
C {iopin.sym} -200 160 0 1 {name=p_TAP13 lab=TAP13}
C {iopin.sym} -200 180 0 1 {name=p_TAP14 lab=TAP14}
C {iopin.sym} -200 200 0 1 {name=p_TAP15 lab=TAP15}
C {iopin.sym} -200 220 0 1 {name=p_TAP16 lab=TAP16}
C {iopin.sym} -200 240 0 1 {name=p_TAP17 lab=TAP17}
C {iopin.sym} -200 260 0 1 {name=p_TAP18 lab=TAP18}
C {iopin.sym} -200 280 0 1 {name=p_TAP19 lab=TAP19}
C {iopin.sym} -200 300 0 1 {name=p_TAP20 lab=TAP20}
C {iopin.sym} -200 320 0 1 {name=p_TAP21 lab=TAP21}
C {iopin.sym} -200 340 0 1 {name=p_TAP22 lab=TAP22}
C {iopin.sym} -200 360 0 1 {name=p_TAP23 lab=TAP23}
C {iopin.sym} -200 380 0 1 {name=p_TAP24 lab=TAP24}
C {iopin.sym} -200 400 0 1 {name=p_TAP25 lab=TAP25}
C {iopin.sym} -200 420 0 1 {name=p_TAP26 lab=TAP26}
C {iopin.sym} -200 440 0 1 {name=p_TAP27 lab=TAP27}
C {iopin.sym} -200 460 0 1 {name=p_TAP28 lab=TAP28}
C {iopin.sym} -200 480 0 1 {name=p_TAP29 lab=TAP29}
C {iopin.sym} -200 500 0 1 {name=p_TAP30 lab=TAP30}
C {iopin.sym} -200 520 0 1 {name=p_TAP31 lab=TAP31}
C {iopin.sym} -200 540 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R32
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l32p sig_type=std_logic lab=REFP}
C {lab_pin.sym} 0 30 0 0 {name=l32m sig_type=std_logic lab=TAP31}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=R31
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 50 0 0 {name=l31p sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 0 110 0 0 {name=l31m sig_type=std_logic lab=TAP30}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R30
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 130 0 0 {name=l30p sig_type=std_logic lab=TAP30}
C {lab_pin.sym} 0 190 0 0 {name=l30m sig_type=std_logic lab=TAP29}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R29
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 210 0 0 {name=l29p sig_type=std_logic lab=TAP29}
C {lab_pin.sym} 0 270 0 0 {name=l29m sig_type=std_logic lab=TAP28}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R28
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 290 0 0 {name=l28p sig_type=std_logic lab=TAP28}
C {lab_pin.sym} 0 350 0 0 {name=l28m sig_type=std_logic lab=TAP27}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R27
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l27p sig_type=std_logic lab=TAP27}
C {lab_pin.sym} 0 430 0 0 {name=l27m sig_type=std_logic lab=TAP26}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R26
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=l26p sig_type=std_logic lab=TAP26}
C {lab_pin.sym} 0 510 0 0 {name=l26m sig_type=std_logic lab=TAP25}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=R25
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 530 0 0 {name=l25p sig_type=std_logic lab=TAP25}
C {lab_pin.sym} 0 590 0 0 {name=l25m sig_type=std_logic lab=TAP24}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R24
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 610 0 0 {name=l24p sig_type=std_logic lab=TAP24}
C {lab_pin.sym} 0 670 0 0 {name=l24m sig_type=std_logic lab=TAP23}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R23
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 690 0 0 {name=l23p sig_type=std_logic lab=TAP23}
C {lab_pin.sym} 0 750 0 0 {name=l23m sig_type=std_logic lab=TAP22}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R22
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=l22p sig_type=std_logic lab=TAP22}
C {lab_pin.sym} 0 830 0 0 {name=l22m sig_type=std_logic lab=TAP21}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R21
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 850 0 0 {name=l21p sig_type=std_logic lab=TAP21}
C {lab_pin.sym} 0 910 0 0 {name=l21m sig_type=std_logic lab=TAP20}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R20
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 930 0 0 {name=l20p sig_type=std_logic lab=TAP20}
C {lab_pin.sym} 0 990 0 0 {name=l20m sig_type=std_logic lab=TAP19}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R19
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1010 0 0 {name=l19p sig_type=std_logic lab=TAP19}
C {lab_pin.sym} 0 1070 0 0 {name=l19m sig_type=std_logic lab=TAP18}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=R18
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1090 0 0 {name=l18p sig_type=std_logic lab=TAP18}
C {lab_pin.sym} 0 1150 0 0 {name=l18m sig_type=std_logic lab=TAP17}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R17
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1170 0 0 {name=l17p sig_type=std_logic lab=TAP17}
C {lab_pin.sym} 0 1230 0 0 {name=l17m sig_type=std_logic lab=TAP16}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R16
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1250 0 0 {name=l16p sig_type=std_logic lab=TAP16}
C {lab_pin.sym} 0 1310 0 0 {name=l16m sig_type=std_logic lab=TAP15}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=R15
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1330 0 0 {name=l15p sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 0 1390 0 0 {name=l15m sig_type=std_logic lab=TAP14}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=R14
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1410 0 0 {name=l14p sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 0 1470 0 0 {name=l14m sig_type=std_logic lab=TAP13}
C {sg13g2_pr/rppd.sym} 0 1520 0 0 {name=R13
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1490 0 0 {name=l13p sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 0 1550 0 0 {name=l13m sig_type=std_logic lab=TAP12}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R12
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1570 0 0 {name=l12p sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 0 1630 0 0 {name=l12m sig_type=std_logic lab=TAP11}
C {sg13g2_pr/rppd.sym} 0 1680 0 0 {name=R11
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1650 0 0 {name=l11p sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 0 1710 0 0 {name=l11m sig_type=std_logic lab=TAP10}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=R10
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1730 0 0 {name=l10p sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 0 1790 0 0 {name=l10m sig_type=std_logic lab=TAP9}
C {sg13g2_pr/rppd.sym} 0 1840 0 0 {name=R9
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1810 0 0 {name=l9p sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 0 1870 0 0 {name=l9m sig_type=std_logic lab=TAP8}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=R8
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1890 0 0 {name=l8p sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 0 1950 0 0 {name=l8m sig_type=std_logic lab=TAP7}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R7
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1970 0 0 {name=l7p sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 0 2030 0 0 {name=l7m sig_type=std_logic lab=TAP6}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R6
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2050 0 0 {name=l6p sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 0 2110 0 0 {name=l6m sig_type=std_logic lab=TAP5}
C {sg13g2_pr/rppd.sym} 0 2160 0 0 {name=R5
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2130 0 0 {name=l5p sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 0 2190 0 0 {name=l5m sig_type=std_logic lab=TAP4}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=R4
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2210 0 0 {name=l4p sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 0 2270 0 0 {name=l4m sig_type=std_logic lab=TAP3}
C {sg13g2_pr/rppd.sym} 0 2320 0 0 {name=R3
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2290 0 0 {name=l3p sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 0 2350 0 0 {name=l3m sig_type=std_logic lab=TAP2}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R2
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2370 0 0 {name=l2p sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 0 2430 0 0 {name=l2m sig_type=std_logic lab=TAP1}
C {sg13g2_pr/rppd.sym} 0 2480 0 0 {name=R1
w=20e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2450 0 0 {name=l1p sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 0 2510 0 0 {name=l1m sig_type=std_logic lab=REFN}
T {32 equal rppd segments of 25 ohm, low enough that the taps recover from the slices' kick within 0.5 ns} 60 -160 0 0 0.3 0.3 {}
