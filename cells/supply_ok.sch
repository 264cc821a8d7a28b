v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 90 0 0 {name=p4 lab=GOOD}
T {supply_ok: GOOD = VDD above 2.5 V (falls below 2.4 V) with the core's current near its nominal; a bandgap comparator of its own reads the divided VDD, so the trip does not follow the core} -400 -120 0 0 0.4 0.4 {}
T {Typed out by cells/gen_core_cells.py from its device list: edit there.} -400 -70 0 0 0.25 0.25 {}
T {Divider VDD -> 2.58 MOhm -> VSS (0.97 uA at 2.5 V): DIV = VDD * 21/50 rising, 21/48 once GOOD (RT2 shorted): trips about 2.53 V up, 2.42 V down with a threshold of 1.06 V} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT2_1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=dt1}
T {RT2: hysteresis,} -30 45 0 0 0.15 0.15 {}
T {shorted by MH} -30 61 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RT2_2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=dh}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RT1_1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=dh}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=dt2}
T {RT1 = 27 units} 490 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RT1_2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=dt3}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RT1_3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=dt4}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RT1_4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=dt4}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=dt5}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RT1_5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 sig_type=std_logic lab=dt5}
C {lab_pin.sym} 1560 30 0 0 {name=l14 sig_type=std_logic lab=dt6}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RT1_6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 sig_type=std_logic lab=dt6}
C {lab_pin.sym} 1820 30 0 0 {name=l16 sig_type=std_logic lab=dt7}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RT1_7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 -30 0 0 {name=l17 sig_type=std_logic lab=dt7}
C {lab_pin.sym} 2080 30 0 0 {name=l18 sig_type=std_logic lab=dt8}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=RT1_8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 -30 0 0 {name=l19 sig_type=std_logic lab=dt8}
C {lab_pin.sym} 2340 30 0 0 {name=l20 sig_type=std_logic lab=dt9}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RT1_9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -30 0 0 {name=l21 sig_type=std_logic lab=dt9}
C {lab_pin.sym} 2600 30 0 0 {name=l22 sig_type=std_logic lab=dt10}
C {sg13g2_pr/rppd.sym} 2860 0 0 0 {name=RT1_10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 -30 0 0 {name=l23 sig_type=std_logic lab=dt10}
C {lab_pin.sym} 2860 30 0 0 {name=l24 sig_type=std_logic lab=dt11}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RT1_11
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 190 0 0 {name=l25 sig_type=std_logic lab=dt11}
C {lab_pin.sym} 0 250 0 0 {name=l26 sig_type=std_logic lab=dt12}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RT1_12
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 190 0 0 {name=l27 sig_type=std_logic lab=dt12}
C {lab_pin.sym} 260 250 0 0 {name=l28 sig_type=std_logic lab=dt13}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RT1_13
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 190 0 0 {name=l29 sig_type=std_logic lab=dt13}
C {lab_pin.sym} 520 250 0 0 {name=l30 sig_type=std_logic lab=dt14}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=RT1_14
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 190 0 0 {name=l31 sig_type=std_logic lab=dt14}
C {lab_pin.sym} 780 250 0 0 {name=l32 sig_type=std_logic lab=dt15}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RT1_15
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 190 0 0 {name=l33 sig_type=std_logic lab=dt15}
C {lab_pin.sym} 1040 250 0 0 {name=l34 sig_type=std_logic lab=dt16}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=RT1_16
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 190 0 0 {name=l35 sig_type=std_logic lab=dt16}
C {lab_pin.sym} 1300 250 0 0 {name=l36 sig_type=std_logic lab=dt17}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=RT1_17
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 190 0 0 {name=l37 sig_type=std_logic lab=dt17}
C {lab_pin.sym} 1560 250 0 0 {name=l38 sig_type=std_logic lab=dt18}
C {sg13g2_pr/rppd.sym} 1820 220 0 0 {name=RT1_18
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 190 0 0 {name=l39 sig_type=std_logic lab=dt18}
C {lab_pin.sym} 1820 250 0 0 {name=l40 sig_type=std_logic lab=dt19}
C {sg13g2_pr/rppd.sym} 2080 220 0 0 {name=RT1_19
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 190 0 0 {name=l41 sig_type=std_logic lab=dt19}
C {lab_pin.sym} 2080 250 0 0 {name=l42 sig_type=std_logic lab=dt20}
C {sg13g2_pr/rppd.sym} 2340 220 0 0 {name=RT1_20
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 190 0 0 {name=l43 sig_type=std_logic lab=dt20}
C {lab_pin.sym} 2340 250 0 0 {name=l44 sig_type=std_logic lab=dt21}
C {sg13g2_pr/rppd.sym} 2600 220 0 0 {name=RT1_21
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 190 0 0 {name=l45 sig_type=std_logic lab=dt21}
C {lab_pin.sym} 2600 250 0 0 {name=l46 sig_type=std_logic lab=dt22}
C {sg13g2_pr/rppd.sym} 2860 220 0 0 {name=RT1_22
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 190 0 0 {name=l47 sig_type=std_logic lab=dt22}
C {lab_pin.sym} 2860 250 0 0 {name=l48 sig_type=std_logic lab=dt23}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RT1_23
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 410 0 0 {name=l49 sig_type=std_logic lab=dt23}
C {lab_pin.sym} 0 470 0 0 {name=l50 sig_type=std_logic lab=dt24}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=RT1_24
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 410 0 0 {name=l51 sig_type=std_logic lab=dt24}
C {lab_pin.sym} 260 470 0 0 {name=l52 sig_type=std_logic lab=dt25}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=RT1_25
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 410 0 0 {name=l53 sig_type=std_logic lab=dt25}
C {lab_pin.sym} 520 470 0 0 {name=l54 sig_type=std_logic lab=dt26}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=RT1_26
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 410 0 0 {name=l55 sig_type=std_logic lab=dt26}
C {lab_pin.sym} 780 470 0 0 {name=l56 sig_type=std_logic lab=dt27}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RT1_27
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 410 0 0 {name=l57 sig_type=std_logic lab=dt27}
C {lab_pin.sym} 1040 470 0 0 {name=l58 sig_type=std_logic lab=DIV}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=RB1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 410 0 0 {name=l59 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1300 470 0 0 {name=l60 sig_type=std_logic lab=db1}
T {RB = 21 units} 1270 485 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=RB2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 410 0 0 {name=l61 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1560 470 0 0 {name=l62 sig_type=std_logic lab=db2}
C {sg13g2_pr/rppd.sym} 1820 440 0 0 {name=RB3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 410 0 0 {name=l63 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1820 470 0 0 {name=l64 sig_type=std_logic lab=db3}
C {sg13g2_pr/rppd.sym} 2080 440 0 0 {name=RB4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 410 0 0 {name=l65 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2080 470 0 0 {name=l66 sig_type=std_logic lab=db4}
C {sg13g2_pr/rppd.sym} 2340 440 0 0 {name=RB5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 410 0 0 {name=l67 sig_type=std_logic lab=db4}
C {lab_pin.sym} 2340 470 0 0 {name=l68 sig_type=std_logic lab=db5}
C {sg13g2_pr/rppd.sym} 2600 440 0 0 {name=RB6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 410 0 0 {name=l69 sig_type=std_logic lab=db5}
C {lab_pin.sym} 2600 470 0 0 {name=l70 sig_type=std_logic lab=db6}
C {sg13g2_pr/rppd.sym} 2860 440 0 0 {name=RB7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 410 0 0 {name=l71 sig_type=std_logic lab=db6}
C {lab_pin.sym} 2860 470 0 0 {name=l72 sig_type=std_logic lab=db7}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RB8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 630 0 0 {name=l73 sig_type=std_logic lab=db7}
C {lab_pin.sym} 0 690 0 0 {name=l74 sig_type=std_logic lab=db8}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=RB9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 630 0 0 {name=l75 sig_type=std_logic lab=db8}
C {lab_pin.sym} 260 690 0 0 {name=l76 sig_type=std_logic lab=db9}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=RB10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 630 0 0 {name=l77 sig_type=std_logic lab=db9}
C {lab_pin.sym} 520 690 0 0 {name=l78 sig_type=std_logic lab=db10}
C {sg13g2_pr/rppd.sym} 780 660 0 0 {name=RB11
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 630 0 0 {name=l79 sig_type=std_logic lab=db10}
C {lab_pin.sym} 780 690 0 0 {name=l80 sig_type=std_logic lab=db11}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=RB12
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 630 0 0 {name=l81 sig_type=std_logic lab=db11}
C {lab_pin.sym} 1040 690 0 0 {name=l82 sig_type=std_logic lab=db12}
C {sg13g2_pr/rppd.sym} 1300 660 0 0 {name=RB13
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 630 0 0 {name=l83 sig_type=std_logic lab=db12}
C {lab_pin.sym} 1300 690 0 0 {name=l84 sig_type=std_logic lab=db13}
C {sg13g2_pr/rppd.sym} 1560 660 0 0 {name=RB14
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 630 0 0 {name=l85 sig_type=std_logic lab=db13}
C {lab_pin.sym} 1560 690 0 0 {name=l86 sig_type=std_logic lab=db14}
C {sg13g2_pr/rppd.sym} 1820 660 0 0 {name=RB15
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 630 0 0 {name=l87 sig_type=std_logic lab=db14}
C {lab_pin.sym} 1820 690 0 0 {name=l88 sig_type=std_logic lab=db15}
C {sg13g2_pr/rppd.sym} 2080 660 0 0 {name=RB16
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 630 0 0 {name=l89 sig_type=std_logic lab=db15}
C {lab_pin.sym} 2080 690 0 0 {name=l90 sig_type=std_logic lab=db16}
C {sg13g2_pr/rppd.sym} 2340 660 0 0 {name=RB17
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 630 0 0 {name=l91 sig_type=std_logic lab=db16}
C {lab_pin.sym} 2340 690 0 0 {name=l92 sig_type=std_logic lab=db17}
C {sg13g2_pr/rppd.sym} 2600 660 0 0 {name=RB18
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 630 0 0 {name=l93 sig_type=std_logic lab=db17}
C {lab_pin.sym} 2600 690 0 0 {name=l94 sig_type=std_logic lab=db18}
C {sg13g2_pr/rppd.sym} 2860 660 0 0 {name=RB19
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 630 0 0 {name=l95 sig_type=std_logic lab=db18}
C {lab_pin.sym} 2860 690 0 0 {name=l96 sig_type=std_logic lab=db19}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RB20
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 850 0 0 {name=l97 sig_type=std_logic lab=db19}
C {lab_pin.sym} 0 910 0 0 {name=l98 sig_type=std_logic lab=db20}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=RB21
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 850 0 0 {name=l99 sig_type=std_logic lab=db20}
C {lab_pin.sym} 260 910 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=MH
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 850 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 880 0 0 {name=l102 sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 540 910 0 1 {name=l103 sig_type=std_logic lab=dh}
C {lab_pin.sym} 540 880 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {hysteresis switch:} 490 925 0 0 0.15 0.15 {}
T {on when GOOD is high} 490 941 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=CF
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 850 0 0 {name=l105 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 780 910 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {DIV filter, about 0.2 pF: 0.1 us} 750 925 0 0 0.15 0.15 {}
T {with the divider; smooths the} 750 941 0 0 0.15 0.15 {}
T {hysteresis step at the npn bases} 750 957 0 0 0.15 0.15 {}
T {Bandgap comparator (Brokaw): both bases on DIV, QA one unit, QB eight units over R1; the equal-current point is DIV = V_BE(QA) + 2 (R2/R1) V_T ln 8, about 1.06 V, flat, whatever the core carries; OUT1 high above it. The core's copies sag at low VDD (ss, 125 C: V_SG of a unit near 1.9 V), so a threshold made from them sagged with it; selft=0: self-heating under 20 mK at these currents, and the kit's thermal node stalls cold} 0 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1260 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 20 1230 0 1 {name=l107 sig_type=std_logic lab=qa}
C {lab_pin.sym} -20 1260 0 0 {name=l108 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 20 1290 0 1 {name=l109 sig_type=std_logic lab=ee}
C {lab_pin.sym} 20 1260 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {QA: one unit, 0.26 uA at the trip} -30 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 1260 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 280 1230 0 1 {name=l111 sig_type=std_logic lab=qb}
C {lab_pin.sym} 240 1260 0 0 {name=l112 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 280 1290 0 1 {name=l113 sig_type=std_logic lab=eb}
C {lab_pin.sym} 280 1260 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {QB: 8 units; at equal currents} 230 1305 0 0 0.15 0.15 {}
T {V_BE(QA) - V_BE(QB) = V_T ln 8} 230 1321 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 1260 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 540 1230 0 1 {name=l115 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 1260 0 0 {name=l116 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 540 1290 0 1 {name=l117 sig_type=std_logic lab=eb}
C {lab_pin.sym} 540 1260 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 1260 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 800 1230 0 1 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 1260 0 0 {name=l120 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 800 1290 0 1 {name=l121 sig_type=std_logic lab=eb}
C {lab_pin.sym} 800 1260 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1260 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1060 1230 0 1 {name=l123 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 1260 0 0 {name=l124 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1060 1290 0 1 {name=l125 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1060 1260 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 1260 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1320 1230 0 1 {name=l127 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 1260 0 0 {name=l128 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1320 1290 0 1 {name=l129 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1320 1260 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1260 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1580 1230 0 1 {name=l131 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540 1260 0 0 {name=l132 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1580 1290 0 1 {name=l133 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1580 1260 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1820 1260 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1840 1230 0 1 {name=l135 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 1260 0 0 {name=l136 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1840 1290 0 1 {name=l137 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1840 1260 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2080 1260 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 2100 1230 0 1 {name=l139 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2060 1260 0 0 {name=l140 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 2100 1290 0 1 {name=l141 sig_type=std_logic lab=eb}
C {lab_pin.sym} 2100 1260 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2340 1260 0 0 {name=R1_1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 1230 0 0 {name=l143 sig_type=std_logic lab=eb}
C {lab_pin.sym} 2340 1290 0 0 {name=l144 sig_type=std_logic lab=ra1}
T {R1 = 4 units = 206k:} 2310 1305 0 0 0.15 0.15 {}
T {V_T ln 8 / R1 = 0.26 uA} 2310 1321 0 0 0.15 0.15 {}
T {in each side at the trip} 2310 1337 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2600 1260 0 0 {name=R1_2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 1230 0 0 {name=l145 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 2600 1290 0 0 {name=l146 sig_type=std_logic lab=ra2}
C {sg13g2_pr/rppd.sym} 2860 1260 0 0 {name=R1_3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 1230 0 0 {name=l147 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 2860 1290 0 0 {name=l148 sig_type=std_logic lab=ra3}
C {sg13g2_pr/rppd.sym} 0 1480 0 0 {name=R1_4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1450 0 0 {name=l149 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 0 1510 0 0 {name=l150 sig_type=std_logic lab=ee}
C {sg13g2_pr/rppd.sym} 260 1480 0 0 {name=R2_1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1450 0 0 {name=l151 sig_type=std_logic lab=ee}
C {lab_pin.sym} 260 1510 0 0 {name=l152 sig_type=std_logic lab=rb1}
T {R2 = 15.5 units: 2 R2/R1 = 7.75} 230 1525 0 0 0.15 0.15 {}
T {gives +1.39 mV/K against V_BE's} 230 1541 0 0 0.15 0.15 {}
T {-1.46 mV/K at 0.26 uA} 230 1557 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 1480 0 0 {name=R2_2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1450 0 0 {name=l153 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 520 1510 0 0 {name=l154 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 780 1480 0 0 {name=R2_3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1450 0 0 {name=l155 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 780 1510 0 0 {name=l156 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} 1040 1480 0 0 {name=R2_4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1450 0 0 {name=l157 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1040 1510 0 0 {name=l158 sig_type=std_logic lab=rb4}
C {sg13g2_pr/rppd.sym} 1300 1480 0 0 {name=R2_5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1450 0 0 {name=l159 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1300 1510 0 0 {name=l160 sig_type=std_logic lab=rb5}
C {sg13g2_pr/rppd.sym} 1560 1480 0 0 {name=R2_6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 1450 0 0 {name=l161 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1560 1510 0 0 {name=l162 sig_type=std_logic lab=rb6}
C {sg13g2_pr/rppd.sym} 1820 1480 0 0 {name=R2_7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1450 0 0 {name=l163 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1820 1510 0 0 {name=l164 sig_type=std_logic lab=rb7}
C {sg13g2_pr/rppd.sym} 2080 1480 0 0 {name=R2_8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 1450 0 0 {name=l165 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 2080 1510 0 0 {name=l166 sig_type=std_logic lab=rb8}
C {sg13g2_pr/rppd.sym} 2340 1480 0 0 {name=R2_9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 1450 0 0 {name=l167 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 2340 1510 0 0 {name=l168 sig_type=std_logic lab=rb9}
C {sg13g2_pr/rppd.sym} 2600 1480 0 0 {name=R2_10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 1450 0 0 {name=l169 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 2600 1510 0 0 {name=l170 sig_type=std_logic lab=rb10}
C {sg13g2_pr/rppd.sym} 2860 1480 0 0 {name=R2_11
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 1450 0 0 {name=l171 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 2860 1510 0 0 {name=l172 sig_type=std_logic lab=rb11}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R2_12
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1670 0 0 {name=l173 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 0 1730 0 0 {name=l174 sig_type=std_logic lab=rb12}
C {sg13g2_pr/rppd.sym} 260 1700 0 0 {name=R2_13
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1670 0 0 {name=l175 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 260 1730 0 0 {name=l176 sig_type=std_logic lab=rb13}
C {sg13g2_pr/rppd.sym} 520 1700 0 0 {name=R2_14
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1670 0 0 {name=l177 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 520 1730 0 0 {name=l178 sig_type=std_logic lab=rb14}
C {sg13g2_pr/rppd.sym} 780 1700 0 0 {name=R2_15
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1670 0 0 {name=l179 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 780 1730 0 0 {name=l180 sig_type=std_logic lab=rb15}
C {sg13g2_pr/rppd.sym} 1040 1700 0 0 {name=R2_16
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1670 0 0 {name=l181 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 1040 1730 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {half unit: two} 1010 1745 0 0 0.15 0.15 {}
T {in parallel} 1010 1761 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 1700 0 0 {name=R2_17
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1670 0 0 {name=l183 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 1300 1730 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1700 0 0 {name=MCA
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1670 0 1 {name=l185 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1540 1700 0 0 {name=l186 sig_type=std_logic lab=dt11}
C {lab_pin.sym} 1580 1730 0 1 {name=l187 sig_type=std_logic lab=qa}
C {lab_pin.sym} 1580 1700 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {collector cascode, gate on the} 1530 1745 0 0 0.15 0.15 {}
T {divider at 0.76 VDD: V_CE 1.0 V} 1530 1761 0 0 0.15 0.15 {}
T {at 3.6 V (the npn's limit 1.6 V)} 1530 1777 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1700 0 0 {name=MCB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1670 0 1 {name=l189 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1800 1700 0 0 {name=l190 sig_type=std_logic lab=dt11}
C {lab_pin.sym} 1840 1730 0 1 {name=l191 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1840 1700 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {collector cascode of QB} 1790 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1700 0 0 {name=MLD
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1670 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 1700 0 0 {name=l194 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2100 1730 0 1 {name=l195 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2100 1700 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {mirror load, diode on} 2050 1745 0 0 0.15 0.15 {}
T {QA's side (low V_SG)} 2050 1761 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1700 0 0 {name=MLO
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1670 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1700 0 0 {name=l198 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2360 1730 0 1 {name=l199 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2360 1700 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {mirror load, output on QB:} 2310 1745 0 0 0.15 0.15 {}
T {OUT1 low while QB wins} 2310 1761 0 0 0.15 0.15 {}
T {Core-current check: VCK = V_BE(QK, 8 units) + I_U/4 * (R_REF + 3 units) against VTH = V_BE(QR) + I_U/4 * R_REF: VCK > VTH once I_U/4 * 154k > V_T ln 8, i.e. once the core carries 2/3 of its nominal current (a ratio, flat over temperature); selft=0: self-heating under 20 mK at these currents, and the kit's thermal node stalls cold} 0 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MR
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l202 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 2110 0 1 {name=l203 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 20 2080 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {reference copy: a quarter of} -30 2125 0 0 0.15 0.15 {}
T {a unit's W/L = I_U/4 = 0.5 uA} -30 2141 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 2080 0 0 {name=RR1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 2050 0 0 {name=l205 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 260 2110 0 0 {name=l206 sig_type=std_logic lab=rr1}
T {R_REF = 14 x 51.5k = 720k:} 230 2125 0 0 0.15 0.15 {}
T {0.37 V PTAT at 27 C} 230 2141 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 2080 0 0 {name=RR2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 2050 0 0 {name=l207 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 520 2110 0 0 {name=l208 sig_type=std_logic lab=rr2}
C {sg13g2_pr/rppd.sym} 780 2080 0 0 {name=RR3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 2050 0 0 {name=l209 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 780 2110 0 0 {name=l210 sig_type=std_logic lab=rr3}
C {sg13g2_pr/rppd.sym} 1040 2080 0 0 {name=RR4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 2050 0 0 {name=l211 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 1040 2110 0 0 {name=l212 sig_type=std_logic lab=rr4}
C {sg13g2_pr/rppd.sym} 1300 2080 0 0 {name=RR5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 2050 0 0 {name=l213 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 1300 2110 0 0 {name=l214 sig_type=std_logic lab=rr5}
C {sg13g2_pr/rppd.sym} 1560 2080 0 0 {name=RR6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 2050 0 0 {name=l215 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 1560 2110 0 0 {name=l216 sig_type=std_logic lab=rr6}
C {sg13g2_pr/rppd.sym} 1820 2080 0 0 {name=RR7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 2050 0 0 {name=l217 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1820 2110 0 0 {name=l218 sig_type=std_logic lab=rr7}
C {sg13g2_pr/rppd.sym} 2080 2080 0 0 {name=RR8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 2050 0 0 {name=l219 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 2080 2110 0 0 {name=l220 sig_type=std_logic lab=rr8}
C {sg13g2_pr/rppd.sym} 2340 2080 0 0 {name=RR9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 2050 0 0 {name=l221 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 2340 2110 0 0 {name=l222 sig_type=std_logic lab=rr9}
C {sg13g2_pr/rppd.sym} 2600 2080 0 0 {name=RR10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 2050 0 0 {name=l223 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 2600 2110 0 0 {name=l224 sig_type=std_logic lab=rr10}
C {sg13g2_pr/rppd.sym} 2860 2080 0 0 {name=RR11
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 2050 0 0 {name=l225 sig_type=std_logic lab=rr10}
C {lab_pin.sym} 2860 2110 0 0 {name=l226 sig_type=std_logic lab=rr11}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=RR12
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2270 0 0 {name=l227 sig_type=std_logic lab=rr11}
C {lab_pin.sym} 0 2330 0 0 {name=l228 sig_type=std_logic lab=rr12}
C {sg13g2_pr/rppd.sym} 260 2300 0 0 {name=RR13
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 2270 0 0 {name=l229 sig_type=std_logic lab=rr12}
C {lab_pin.sym} 260 2330 0 0 {name=l230 sig_type=std_logic lab=rr13}
C {sg13g2_pr/rppd.sym} 520 2300 0 0 {name=RR14
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 2270 0 0 {name=l231 sig_type=std_logic lab=rr13}
C {lab_pin.sym} 520 2330 0 0 {name=l232 sig_type=std_logic lab=eqr}
C {sg13g2_pr/npn13G2.sym} 780 2300 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 800 2270 0 1 {name=l233 sig_type=std_logic lab=eqr}
C {lab_pin.sym} 760 2300 0 0 {name=l234 sig_type=std_logic lab=eqr}
C {lab_pin.sym} 800 2330 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2300 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {QR: one unit} 750 2345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2300 0 0 {name=MK
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2270 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2300 0 0 {name=l238 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 2330 0 1 {name=l239 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 1060 2300 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {check copy: I_U/4, as MR} 1010 2345 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 2300 0 0 {name=RK1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 2270 0 0 {name=l241 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 1300 2330 0 0 {name=l242 sig_type=std_logic lab=rk1}
T {R_REF + 3 units (17 units)} 1270 2345 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 2300 0 0 {name=RK2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 2270 0 0 {name=l243 sig_type=std_logic lab=rk1}
C {lab_pin.sym} 1560 2330 0 0 {name=l244 sig_type=std_logic lab=rk2}
C {sg13g2_pr/rppd.sym} 1820 2300 0 0 {name=RK3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 2270 0 0 {name=l245 sig_type=std_logic lab=rk2}
C {lab_pin.sym} 1820 2330 0 0 {name=l246 sig_type=std_logic lab=rk3}
C {sg13g2_pr/rppd.sym} 2080 2300 0 0 {name=RK4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 2270 0 0 {name=l247 sig_type=std_logic lab=rk3}
C {lab_pin.sym} 2080 2330 0 0 {name=l248 sig_type=std_logic lab=rk4}
C {sg13g2_pr/rppd.sym} 2340 2300 0 0 {name=RK5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 2270 0 0 {name=l249 sig_type=std_logic lab=rk4}
C {lab_pin.sym} 2340 2330 0 0 {name=l250 sig_type=std_logic lab=rk5}
C {sg13g2_pr/rppd.sym} 2600 2300 0 0 {name=RK6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 2270 0 0 {name=l251 sig_type=std_logic lab=rk5}
C {lab_pin.sym} 2600 2330 0 0 {name=l252 sig_type=std_logic lab=rk6}
C {sg13g2_pr/rppd.sym} 2860 2300 0 0 {name=RK7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 2270 0 0 {name=l253 sig_type=std_logic lab=rk6}
C {lab_pin.sym} 2860 2330 0 0 {name=l254 sig_type=std_logic lab=rk7}
C {sg13g2_pr/rppd.sym} 0 2520 0 0 {name=RK8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2490 0 0 {name=l255 sig_type=std_logic lab=rk7}
C {lab_pin.sym} 0 2550 0 0 {name=l256 sig_type=std_logic lab=rk8}
C {sg13g2_pr/rppd.sym} 260 2520 0 0 {name=RK9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 2490 0 0 {name=l257 sig_type=std_logic lab=rk8}
C {lab_pin.sym} 260 2550 0 0 {name=l258 sig_type=std_logic lab=rk9}
C {sg13g2_pr/rppd.sym} 520 2520 0 0 {name=RK10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 2490 0 0 {name=l259 sig_type=std_logic lab=rk9}
C {lab_pin.sym} 520 2550 0 0 {name=l260 sig_type=std_logic lab=rk10}
C {sg13g2_pr/rppd.sym} 780 2520 0 0 {name=RK11
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 2490 0 0 {name=l261 sig_type=std_logic lab=rk10}
C {lab_pin.sym} 780 2550 0 0 {name=l262 sig_type=std_logic lab=rk11}
C {sg13g2_pr/rppd.sym} 1040 2520 0 0 {name=RK12
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 2490 0 0 {name=l263 sig_type=std_logic lab=rk11}
C {lab_pin.sym} 1040 2550 0 0 {name=l264 sig_type=std_logic lab=rk12}
C {sg13g2_pr/rppd.sym} 1300 2520 0 0 {name=RK13
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 2490 0 0 {name=l265 sig_type=std_logic lab=rk12}
C {lab_pin.sym} 1300 2550 0 0 {name=l266 sig_type=std_logic lab=rk13}
C {sg13g2_pr/rppd.sym} 1560 2520 0 0 {name=RK14
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 2490 0 0 {name=l267 sig_type=std_logic lab=rk13}
C {lab_pin.sym} 1560 2550 0 0 {name=l268 sig_type=std_logic lab=rk14}
C {sg13g2_pr/rppd.sym} 1820 2520 0 0 {name=RK15
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 2490 0 0 {name=l269 sig_type=std_logic lab=rk14}
C {lab_pin.sym} 1820 2550 0 0 {name=l270 sig_type=std_logic lab=rk15}
C {sg13g2_pr/rppd.sym} 2080 2520 0 0 {name=RK16
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 2490 0 0 {name=l271 sig_type=std_logic lab=rk15}
C {lab_pin.sym} 2080 2550 0 0 {name=l272 sig_type=std_logic lab=rk16}
C {sg13g2_pr/rppd.sym} 2340 2520 0 0 {name=RK17
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 2490 0 0 {name=l273 sig_type=std_logic lab=rk16}
C {lab_pin.sym} 2340 2550 0 0 {name=l274 sig_type=std_logic lab=eqk}
C {sg13g2_pr/npn13G2.sym} 2600 2520 0 0 {name=QK1
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 2620 2490 0 1 {name=l275 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 2580 2520 0 0 {name=l276 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 2620 2550 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 2520 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {QK: 8 units (V_T ln 8 = 54 mV} 2570 2565 0 0 0.15 0.15 {}
T {below QR at equal current)} 2570 2581 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2860 2520 0 0 {name=QK2
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 2880 2490 0 1 {name=l279 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 2840 2520 0 0 {name=l280 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 2880 2550 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 2520 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2740 0 0 {name=QK3
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 20 2710 0 1 {name=l283 sig_type=std_logic lab=eqk}
C {lab_pin.sym} -20 2740 0 0 {name=l284 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 20 2770 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2740 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 2740 0 0 {name=QK4
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 280 2710 0 1 {name=l287 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 240 2740 0 0 {name=l288 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 280 2770 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2740 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 2740 0 0 {name=QK5
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 540 2710 0 1 {name=l291 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 500 2740 0 0 {name=l292 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 540 2770 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2740 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 2740 0 0 {name=QK6
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 800 2710 0 1 {name=l295 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 760 2740 0 0 {name=l296 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 800 2770 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2740 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 2740 0 0 {name=QK7
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1060 2710 0 1 {name=l299 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1020 2740 0 0 {name=l300 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1060 2770 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2740 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 2740 0 0 {name=QK8
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1320 2710 0 1 {name=l303 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1280 2740 0 0 {name=l304 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1320 2770 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2740 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {Check comparator, an NMOS pair on a 0.25 uA PTAT tail, PMOS mirror load with the diode on the VCK side: OUTK high when VCK > VTH; with too little VDD for the load it reads low (bad)} 0 3030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3120 0 0 {name=MB
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3090 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l308 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 3150 0 1 {name=l309 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 3120 0 1 {name=l310 sig_type=std_logic lab=VDD}
T {bias copy: a quarter of a} -30 3165 0 0 0.15 0.15 {}
T {unit's W/L = I_U/4 = 0.5 uA} -30 3181 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3120 0 0 {name=MNB
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 3090 0 1 {name=l311 sig_type=std_logic lab=NB}
C {lab_pin.sym} 240 3120 0 0 {name=l312 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 3150 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3120 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {NMOS bias diode} 230 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3120 0 0 {name=MNTK
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3090 0 1 {name=l315 sig_type=std_logic lab=tailk}
C {lab_pin.sym} 500 3120 0 0 {name=l316 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 3150 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 3120 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {tail of the check: 0.25 uA} 490 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3120 0 0 {name=MNAK
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 3090 0 1 {name=l319 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 760 3120 0 0 {name=l320 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 800 3150 0 1 {name=l321 sig_type=std_logic lab=tailk}
C {lab_pin.sym} 800 3120 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {check pair} 750 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3120 0 0 {name=MNRK
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 3090 0 1 {name=l323 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 1020 3120 0 0 {name=l324 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1060 3150 0 1 {name=l325 sig_type=std_logic lab=tailk}
C {lab_pin.sym} 1060 3120 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {check pair (reference side)} 1010 3165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 3120 0 0 {name=MLDK
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3090 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 3120 0 0 {name=l328 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 1320 3150 0 1 {name=l329 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 1320 3120 0 1 {name=l330 sig_type=std_logic lab=VDD}
T {check mirror load,} 1270 3165 0 0 0.15 0.15 {}
T {diode on the VCK side} 1270 3181 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3120 0 0 {name=MLOK
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 3090 0 1 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 3120 0 0 {name=l332 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 1580 3150 0 1 {name=l333 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 1580 3120 0 1 {name=l334 sig_type=std_logic lab=VDD}
T {check mirror load} 1530 3165 0 0 0.15 0.15 {}
T {Second stage: BAD is pulled up by either comparator reading low (parallel PMOS) and pulled down by a 0.12 uA PTAT sink (none with the core off); a 0.2 pF cap to VDD holds BAD high while VDD ramps; GOOD = NOT BAD, GOODB drives the hysteresis switch} 0 3410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=MQ1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3470 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3500 0 0 {name=l336 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 20 3530 0 1 {name=l337 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 20 3500 0 1 {name=l338 sig_type=std_logic lab=VDD}
T {on while OUT1 is low} -30 3545 0 0 0.15 0.15 {}
T {(VDD below the trip)} -30 3561 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3500 0 0 {name=MQK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3470 0 1 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 3500 0 0 {name=l340 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 280 3530 0 1 {name=l341 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 280 3500 0 1 {name=l342 sig_type=std_logic lab=VDD}
T {on while OUTK is low} 230 3545 0 0 0.15 0.15 {}
T {(core current low)} 230 3561 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3500 0 0 {name=MNQ
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3470 0 1 {name=l343 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 500 3500 0 0 {name=l344 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 3530 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 3500 0 1 {name=l346 sig_type=std_logic lab=VSS}
T {sink: a quarter of MNB,} 490 3545 0 0 0.15 0.15 {}
T {0.12 uA, 0 A with the core off} 490 3561 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 3500 0 0 {name=CQ
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 3470 0 0 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3530 0 0 {name=l348 sig_type=std_logic lab=BAD}
T {BAD hold-up to VDD, about 0.2 pF} 750 3545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3500 0 0 {name=MPI1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 3470 0 1 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3500 0 0 {name=l350 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 1060 3530 0 1 {name=l351 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1060 3500 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {inverter 1: GOOD} 1010 3545 0 0 0.15 0.15 {}
T {(drives ls_down)} 1010 3561 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 3500 0 0 {name=MNI1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3470 0 1 {name=l353 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1280 3500 0 0 {name=l354 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 1320 3530 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3500 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {inverter 1} 1270 3545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3500 0 0 {name=MPI2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 3470 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 3500 0 0 {name=l358 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1580 3530 0 1 {name=l359 sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 1580 3500 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {inverter 2: GOODB} 1530 3545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 3500 0 0 {name=MNI2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 3470 0 1 {name=l361 sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 1800 3500 0 0 {name=l362 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1840 3530 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 3500 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {inverter 2} 1790 3545 0 0 0.15 0.15 {}
T {Wire loads} 0 3790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3880 0 0 {name=CW_DIV model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3850 0 0 {name=l365 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 0 3910 0 0 {name=l366 sig_type=std_logic lab=VSS}
T {wire load DIV} -30 3925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 3880 0 0 {name=CW_VTH model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 3850 0 0 {name=l367 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 260 3910 0 0 {name=l368 sig_type=std_logic lab=VSS}
T {wire load VTH} 230 3925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 3880 0 0 {name=CW_VCK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 3850 0 0 {name=l369 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 520 3910 0 0 {name=l370 sig_type=std_logic lab=VSS}
T {wire load VCK} 490 3925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 3880 0 0 {name=CW_OUT1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 3850 0 0 {name=l371 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 780 3910 0 0 {name=l372 sig_type=std_logic lab=VSS}
T {wire load OUT1} 750 3925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3880 0 0 {name=CW_OUTK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 3850 0 0 {name=l373 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 1040 3910 0 0 {name=l374 sig_type=std_logic lab=VSS}
T {wire load OUTK} 1010 3925 0 0 0.15 0.15 {}
