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
T {supply_ok: GOOD = VDD above 2.5 V (falls below 2.4 V) with the core's current near its nominal; threshold V_BE + PTAT drop (flat) against a divided VDD} -400 -120 0 0 0.4 0.4 {}
T {Typed out by cells/gen_core_cells.py from its device list: edit there.} -400 -70 0 0 0.25 0.25 {}
T {Flat threshold VTH = V_BE(QR) + I_U/2 * R_REF, about 1.05 V: the PTAT drop (0.37 V, rising 1.3 mV/K with rppd's own TC) cancels V_BE's -1.3 mV/K (sim, tt)} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference copy: half a unit's} -30 45 0 0 0.15 0.15 {}
T {W/L = I_U/2 = 1 uA} -30 61 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RR1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=rr1}
T {R_REF = 7 x 51.5k = 360k:} 230 45 0 0 0.15 0.15 {}
T {0.37 V PTAT at 27 C} 230 61 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RR2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=rr2}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RR3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=rr3}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RR4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 1040 30 0 0 {name=l12 sig_type=std_logic lab=rr4}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RR5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=rr5}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RR6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 -30 0 0 {name=l15 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 1560 30 0 0 {name=l16 sig_type=std_logic lab=rr6}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RR7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1820 30 0 0 {name=l18 sig_type=std_logic lab=eqr}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=eqr}
C {lab_pin.sym} 2060 0 0 0 {name=l20 sig_type=std_logic lab=eqr}
C {lab_pin.sym} 2100 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {QR: one unit, V_BE about 0.66 V;} 2050 45 0 0 0.15 0.15 {}
T {selft=0: self-heating under 20 mK at} 2050 61 0 0 0.15 0.15 {}
T {these currents, and the kit's} 2050 77 0 0 0.15 0.15 {}
T {thermal node stalls cold} 2050 93 0 0 0.15 0.15 {}
T {Core-current check VCK = V_BE(QK, 8 units) + I_U/2 * (R_REF + 1.5 units): VCK > VTH once I_U/2 * 77k > V_T ln 8, i.e. once the core carries 2/3 of its nominal current (a ratio, flat over temperature); below that (core off or starved at low VDD) VTH is low and must not count; selft=0: self-heating under 20 mK at these currents, and the kit's thermal node stalls cold} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MK
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 20 380 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {check copy: I_U/2, as MR} -30 425 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 380 0 0 {name=RK1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 350 0 0 {name=l27 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 260 410 0 0 {name=l28 sig_type=std_logic lab=rk1}
T {R_REF + 1 unit (8 units)} 230 425 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 380 0 0 {name=RK2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 350 0 0 {name=l29 sig_type=std_logic lab=rk1}
C {lab_pin.sym} 520 410 0 0 {name=l30 sig_type=std_logic lab=rk2}
C {sg13g2_pr/rppd.sym} 780 380 0 0 {name=RK3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 350 0 0 {name=l31 sig_type=std_logic lab=rk2}
C {lab_pin.sym} 780 410 0 0 {name=l32 sig_type=std_logic lab=rk3}
C {sg13g2_pr/rppd.sym} 1040 380 0 0 {name=RK4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 350 0 0 {name=l33 sig_type=std_logic lab=rk3}
C {lab_pin.sym} 1040 410 0 0 {name=l34 sig_type=std_logic lab=rk4}
C {sg13g2_pr/rppd.sym} 1300 380 0 0 {name=RK5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 350 0 0 {name=l35 sig_type=std_logic lab=rk4}
C {lab_pin.sym} 1300 410 0 0 {name=l36 sig_type=std_logic lab=rk5}
C {sg13g2_pr/rppd.sym} 1560 380 0 0 {name=RK6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 350 0 0 {name=l37 sig_type=std_logic lab=rk5}
C {lab_pin.sym} 1560 410 0 0 {name=l38 sig_type=std_logic lab=rk6}
C {sg13g2_pr/rppd.sym} 1820 380 0 0 {name=RK7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 350 0 0 {name=l39 sig_type=std_logic lab=rk6}
C {lab_pin.sym} 1820 410 0 0 {name=l40 sig_type=std_logic lab=rk7}
C {sg13g2_pr/rppd.sym} 2080 380 0 0 {name=RK8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 350 0 0 {name=l41 sig_type=std_logic lab=rk7}
C {lab_pin.sym} 2080 410 0 0 {name=l42 sig_type=std_logic lab=rk8}
C {sg13g2_pr/rppd.sym} 2340 380 0 0 {name=RK9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 350 0 0 {name=l43 sig_type=std_logic lab=rk8}
C {lab_pin.sym} 2340 410 0 0 {name=l44 sig_type=std_logic lab=eqk}
T {+ half a unit:} 2310 425 0 0 0.15 0.15 {}
T {two in parallel} 2310 441 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2600 380 0 0 {name=RK10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 350 0 0 {name=l45 sig_type=std_logic lab=rk8}
C {lab_pin.sym} 2600 410 0 0 {name=l46 sig_type=std_logic lab=eqk}
C {sg13g2_pr/npn13G2.sym} 2860 380 0 0 {name=QK1
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 2880 350 0 1 {name=l47 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 2840 380 0 0 {name=l48 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 2880 410 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 380 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {QK: 8 units (V_T ln 8 = 54 mV} 2830 425 0 0 0.15 0.15 {}
T {below QR at equal current)} 2830 441 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QK2
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=eqk}
C {lab_pin.sym} -20 600 0 0 {name=l52 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 20 630 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 600 0 0 {name=QK3
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 280 570 0 1 {name=l55 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 240 600 0 0 {name=l56 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 280 630 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 600 0 0 {name=QK4
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 540 570 0 1 {name=l59 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 500 600 0 0 {name=l60 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 540 630 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 600 0 0 {name=QK5
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 800 570 0 1 {name=l63 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 760 600 0 0 {name=l64 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 800 630 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=QK6
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1060 570 0 1 {name=l67 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1020 600 0 0 {name=l68 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1060 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 600 0 0 {name=QK7
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1320 570 0 1 {name=l71 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1280 600 0 0 {name=l72 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1320 630 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 600 0 0 {name=QK8
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
}
C {lab_pin.sym} 1580 570 0 1 {name=l75 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1540 600 0 0 {name=l76 sig_type=std_logic lab=eqk}
C {lab_pin.sym} 1580 630 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 600 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {Divider VDD -> 2.58 MOhm -> VSS (0.97 uA at 2.5 V): DIV = VDD * 21/50 rising, 21/48 once GOOD (RT2 shorted): trips 2.51 V up, 2.41 V down with VTH = 1.054 V} 0 890 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 980 0 0 {name=RT2_1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 950 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1010 0 0 {name=l80 sig_type=std_logic lab=dt1}
T {RT2: hysteresis,} -30 1025 0 0 0.15 0.15 {}
T {shorted by MH} -30 1041 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 980 0 0 {name=RT2_2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 950 0 0 {name=l81 sig_type=std_logic lab=dt1}
C {lab_pin.sym} 260 1010 0 0 {name=l82 sig_type=std_logic lab=dh}
C {sg13g2_pr/rppd.sym} 520 980 0 0 {name=RT1_1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 950 0 0 {name=l83 sig_type=std_logic lab=dh}
C {lab_pin.sym} 520 1010 0 0 {name=l84 sig_type=std_logic lab=dt2}
T {RT1 = 27 units} 490 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 980 0 0 {name=RT1_2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 950 0 0 {name=l85 sig_type=std_logic lab=dt2}
C {lab_pin.sym} 780 1010 0 0 {name=l86 sig_type=std_logic lab=dt3}
C {sg13g2_pr/rppd.sym} 1040 980 0 0 {name=RT1_3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 950 0 0 {name=l87 sig_type=std_logic lab=dt3}
C {lab_pin.sym} 1040 1010 0 0 {name=l88 sig_type=std_logic lab=dt4}
C {sg13g2_pr/rppd.sym} 1300 980 0 0 {name=RT1_4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 950 0 0 {name=l89 sig_type=std_logic lab=dt4}
C {lab_pin.sym} 1300 1010 0 0 {name=l90 sig_type=std_logic lab=dt5}
C {sg13g2_pr/rppd.sym} 1560 980 0 0 {name=RT1_5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 950 0 0 {name=l91 sig_type=std_logic lab=dt5}
C {lab_pin.sym} 1560 1010 0 0 {name=l92 sig_type=std_logic lab=dt6}
C {sg13g2_pr/rppd.sym} 1820 980 0 0 {name=RT1_6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 950 0 0 {name=l93 sig_type=std_logic lab=dt6}
C {lab_pin.sym} 1820 1010 0 0 {name=l94 sig_type=std_logic lab=dt7}
C {sg13g2_pr/rppd.sym} 2080 980 0 0 {name=RT1_7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 950 0 0 {name=l95 sig_type=std_logic lab=dt7}
C {lab_pin.sym} 2080 1010 0 0 {name=l96 sig_type=std_logic lab=dt8}
C {sg13g2_pr/rppd.sym} 2340 980 0 0 {name=RT1_8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 950 0 0 {name=l97 sig_type=std_logic lab=dt8}
C {lab_pin.sym} 2340 1010 0 0 {name=l98 sig_type=std_logic lab=dt9}
C {sg13g2_pr/rppd.sym} 2600 980 0 0 {name=RT1_9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 950 0 0 {name=l99 sig_type=std_logic lab=dt9}
C {lab_pin.sym} 2600 1010 0 0 {name=l100 sig_type=std_logic lab=dt10}
C {sg13g2_pr/rppd.sym} 2860 980 0 0 {name=RT1_10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 950 0 0 {name=l101 sig_type=std_logic lab=dt10}
C {lab_pin.sym} 2860 1010 0 0 {name=l102 sig_type=std_logic lab=dt11}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RT1_11
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1170 0 0 {name=l103 sig_type=std_logic lab=dt11}
C {lab_pin.sym} 0 1230 0 0 {name=l104 sig_type=std_logic lab=dt12}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=RT1_12
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1170 0 0 {name=l105 sig_type=std_logic lab=dt12}
C {lab_pin.sym} 260 1230 0 0 {name=l106 sig_type=std_logic lab=dt13}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=RT1_13
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1170 0 0 {name=l107 sig_type=std_logic lab=dt13}
C {lab_pin.sym} 520 1230 0 0 {name=l108 sig_type=std_logic lab=dt14}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=RT1_14
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1170 0 0 {name=l109 sig_type=std_logic lab=dt14}
C {lab_pin.sym} 780 1230 0 0 {name=l110 sig_type=std_logic lab=dt15}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RT1_15
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1170 0 0 {name=l111 sig_type=std_logic lab=dt15}
C {lab_pin.sym} 1040 1230 0 0 {name=l112 sig_type=std_logic lab=dt16}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=RT1_16
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1170 0 0 {name=l113 sig_type=std_logic lab=dt16}
C {lab_pin.sym} 1300 1230 0 0 {name=l114 sig_type=std_logic lab=dt17}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=RT1_17
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 1170 0 0 {name=l115 sig_type=std_logic lab=dt17}
C {lab_pin.sym} 1560 1230 0 0 {name=l116 sig_type=std_logic lab=dt18}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=RT1_18
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1170 0 0 {name=l117 sig_type=std_logic lab=dt18}
C {lab_pin.sym} 1820 1230 0 0 {name=l118 sig_type=std_logic lab=dt19}
C {sg13g2_pr/rppd.sym} 2080 1200 0 0 {name=RT1_19
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 1170 0 0 {name=l119 sig_type=std_logic lab=dt19}
C {lab_pin.sym} 2080 1230 0 0 {name=l120 sig_type=std_logic lab=dt20}
C {sg13g2_pr/rppd.sym} 2340 1200 0 0 {name=RT1_20
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 1170 0 0 {name=l121 sig_type=std_logic lab=dt20}
C {lab_pin.sym} 2340 1230 0 0 {name=l122 sig_type=std_logic lab=dt21}
C {sg13g2_pr/rppd.sym} 2600 1200 0 0 {name=RT1_21
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 1170 0 0 {name=l123 sig_type=std_logic lab=dt21}
C {lab_pin.sym} 2600 1230 0 0 {name=l124 sig_type=std_logic lab=dt22}
C {sg13g2_pr/rppd.sym} 2860 1200 0 0 {name=RT1_22
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 1170 0 0 {name=l125 sig_type=std_logic lab=dt22}
C {lab_pin.sym} 2860 1230 0 0 {name=l126 sig_type=std_logic lab=dt23}
C {sg13g2_pr/rppd.sym} 0 1420 0 0 {name=RT1_23
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1390 0 0 {name=l127 sig_type=std_logic lab=dt23}
C {lab_pin.sym} 0 1450 0 0 {name=l128 sig_type=std_logic lab=dt24}
C {sg13g2_pr/rppd.sym} 260 1420 0 0 {name=RT1_24
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1390 0 0 {name=l129 sig_type=std_logic lab=dt24}
C {lab_pin.sym} 260 1450 0 0 {name=l130 sig_type=std_logic lab=dt25}
C {sg13g2_pr/rppd.sym} 520 1420 0 0 {name=RT1_25
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1390 0 0 {name=l131 sig_type=std_logic lab=dt25}
C {lab_pin.sym} 520 1450 0 0 {name=l132 sig_type=std_logic lab=dt26}
C {sg13g2_pr/rppd.sym} 780 1420 0 0 {name=RT1_26
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1390 0 0 {name=l133 sig_type=std_logic lab=dt26}
C {lab_pin.sym} 780 1450 0 0 {name=l134 sig_type=std_logic lab=dt27}
C {sg13g2_pr/rppd.sym} 1040 1420 0 0 {name=RT1_27
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1390 0 0 {name=l135 sig_type=std_logic lab=dt27}
C {lab_pin.sym} 1040 1450 0 0 {name=l136 sig_type=std_logic lab=DIV}
C {sg13g2_pr/rppd.sym} 1300 1420 0 0 {name=RB1
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1390 0 0 {name=l137 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1300 1450 0 0 {name=l138 sig_type=std_logic lab=db1}
T {RB = 21 units} 1270 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 1420 0 0 {name=RB2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 1390 0 0 {name=l139 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1560 1450 0 0 {name=l140 sig_type=std_logic lab=db2}
C {sg13g2_pr/rppd.sym} 1820 1420 0 0 {name=RB3
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1390 0 0 {name=l141 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1820 1450 0 0 {name=l142 sig_type=std_logic lab=db3}
C {sg13g2_pr/rppd.sym} 2080 1420 0 0 {name=RB4
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 1390 0 0 {name=l143 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2080 1450 0 0 {name=l144 sig_type=std_logic lab=db4}
C {sg13g2_pr/rppd.sym} 2340 1420 0 0 {name=RB5
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 1390 0 0 {name=l145 sig_type=std_logic lab=db4}
C {lab_pin.sym} 2340 1450 0 0 {name=l146 sig_type=std_logic lab=db5}
C {sg13g2_pr/rppd.sym} 2600 1420 0 0 {name=RB6
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 1390 0 0 {name=l147 sig_type=std_logic lab=db5}
C {lab_pin.sym} 2600 1450 0 0 {name=l148 sig_type=std_logic lab=db6}
C {sg13g2_pr/rppd.sym} 2860 1420 0 0 {name=RB7
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 1390 0 0 {name=l149 sig_type=std_logic lab=db6}
C {lab_pin.sym} 2860 1450 0 0 {name=l150 sig_type=std_logic lab=db7}
C {sg13g2_pr/rppd.sym} 0 1640 0 0 {name=RB8
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1610 0 0 {name=l151 sig_type=std_logic lab=db7}
C {lab_pin.sym} 0 1670 0 0 {name=l152 sig_type=std_logic lab=db8}
C {sg13g2_pr/rppd.sym} 260 1640 0 0 {name=RB9
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1610 0 0 {name=l153 sig_type=std_logic lab=db8}
C {lab_pin.sym} 260 1670 0 0 {name=l154 sig_type=std_logic lab=db9}
C {sg13g2_pr/rppd.sym} 520 1640 0 0 {name=RB10
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1610 0 0 {name=l155 sig_type=std_logic lab=db9}
C {lab_pin.sym} 520 1670 0 0 {name=l156 sig_type=std_logic lab=db10}
C {sg13g2_pr/rppd.sym} 780 1640 0 0 {name=RB11
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1610 0 0 {name=l157 sig_type=std_logic lab=db10}
C {lab_pin.sym} 780 1670 0 0 {name=l158 sig_type=std_logic lab=db11}
C {sg13g2_pr/rppd.sym} 1040 1640 0 0 {name=RB12
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1610 0 0 {name=l159 sig_type=std_logic lab=db11}
C {lab_pin.sym} 1040 1670 0 0 {name=l160 sig_type=std_logic lab=db12}
C {sg13g2_pr/rppd.sym} 1300 1640 0 0 {name=RB13
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1610 0 0 {name=l161 sig_type=std_logic lab=db12}
C {lab_pin.sym} 1300 1670 0 0 {name=l162 sig_type=std_logic lab=db13}
C {sg13g2_pr/rppd.sym} 1560 1640 0 0 {name=RB14
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 1610 0 0 {name=l163 sig_type=std_logic lab=db13}
C {lab_pin.sym} 1560 1670 0 0 {name=l164 sig_type=std_logic lab=db14}
C {sg13g2_pr/rppd.sym} 1820 1640 0 0 {name=RB15
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1610 0 0 {name=l165 sig_type=std_logic lab=db14}
C {lab_pin.sym} 1820 1670 0 0 {name=l166 sig_type=std_logic lab=db15}
C {sg13g2_pr/rppd.sym} 2080 1640 0 0 {name=RB16
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 1610 0 0 {name=l167 sig_type=std_logic lab=db15}
C {lab_pin.sym} 2080 1670 0 0 {name=l168 sig_type=std_logic lab=db16}
C {sg13g2_pr/rppd.sym} 2340 1640 0 0 {name=RB17
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2340 1610 0 0 {name=l169 sig_type=std_logic lab=db16}
C {lab_pin.sym} 2340 1670 0 0 {name=l170 sig_type=std_logic lab=db17}
C {sg13g2_pr/rppd.sym} 2600 1640 0 0 {name=RB18
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 1610 0 0 {name=l171 sig_type=std_logic lab=db17}
C {lab_pin.sym} 2600 1670 0 0 {name=l172 sig_type=std_logic lab=db18}
C {sg13g2_pr/rppd.sym} 2860 1640 0 0 {name=RB19
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2860 1610 0 0 {name=l173 sig_type=std_logic lab=db18}
C {lab_pin.sym} 2860 1670 0 0 {name=l174 sig_type=std_logic lab=db19}
C {sg13g2_pr/rppd.sym} 0 1860 0 0 {name=RB20
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1830 0 0 {name=l175 sig_type=std_logic lab=db19}
C {lab_pin.sym} 0 1890 0 0 {name=l176 sig_type=std_logic lab=db20}
C {sg13g2_pr/rppd.sym} 260 1860 0 0 {name=RB21
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1830 0 0 {name=l177 sig_type=std_logic lab=db20}
C {lab_pin.sym} 260 1890 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1860 0 0 {name=MH
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1830 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1860 0 0 {name=l180 sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 540 1890 0 1 {name=l181 sig_type=std_logic lab=dh}
C {lab_pin.sym} 540 1860 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {hysteresis switch:} 490 1905 0 0 0.15 0.15 {}
T {on when GOOD is high} 490 1921 0 0 0.15 0.15 {}
T {Two comparators, NMOS pairs on 0.25 uA PTAT tails, PMOS mirror loads with the diode on the measured side: OUT1 high when DIV > VTH, OUTK high when VCK > VTH; with too little VDD for the loads, both read low (bad)} 0 2150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MB
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2210 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l184 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 2270 0 1 {name=l185 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 2240 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {bias copy: a quarter of a} -30 2285 0 0 0.15 0.15 {}
T {unit's W/L = I_U/4 = 0.5 uA} -30 2301 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2240 0 0 {name=MNB
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2210 0 1 {name=l187 sig_type=std_logic lab=NB}
C {lab_pin.sym} 240 2240 0 0 {name=l188 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 2270 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2240 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {NMOS bias diode} 230 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2240 0 0 {name=MNT
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2210 0 1 {name=l191 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 2240 0 0 {name=l192 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 2270 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2240 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {tail: half of MNB, 0.25 uA} 490 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2240 0 0 {name=MNA
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 2210 0 1 {name=l195 sig_type=std_logic lab=ld}
C {lab_pin.sym} 760 2240 0 0 {name=l196 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 800 2270 0 1 {name=l197 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 2240 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {input pair, weak inversion} 750 2285 0 0 0.15 0.15 {}
T {(32 um2: about 1 mV offset)} 750 2301 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2240 0 0 {name=MNR
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2210 0 1 {name=l199 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1020 2240 0 0 {name=l200 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1060 2270 0 1 {name=l201 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 2240 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {input pair (reference side)} 1010 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2240 0 0 {name=MLD
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2210 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2240 0 0 {name=l204 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1320 2270 0 1 {name=l205 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1320 2240 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {mirror load, diode on} 1270 2285 0 0 0.15 0.15 {}
T {the DIV side} 1270 2301 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2240 0 0 {name=MLO
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2210 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2240 0 0 {name=l208 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1580 2270 0 1 {name=l209 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1580 2240 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {mirror load, output side} 1530 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2240 0 0 {name=MNTK
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 2210 0 1 {name=l211 sig_type=std_logic lab=tailk}
C {lab_pin.sym} 1800 2240 0 0 {name=l212 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1840 2270 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2240 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {tail of the check: 0.25 uA} 1790 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2240 0 0 {name=MNAK
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 2210 0 1 {name=l215 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 2060 2240 0 0 {name=l216 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 2100 2270 0 1 {name=l217 sig_type=std_logic lab=tailk}
C {lab_pin.sym} 2100 2240 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {check pair} 2050 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 2240 0 0 {name=MNRK
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 2210 0 1 {name=l219 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 2320 2240 0 0 {name=l220 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 2360 2270 0 1 {name=l221 sig_type=std_logic lab=tailk}
C {lab_pin.sym} 2360 2240 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {check pair (reference side)} 2310 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2240 0 0 {name=MLDK
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 2210 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 2240 0 0 {name=l224 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 2620 2270 0 1 {name=l225 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 2620 2240 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {check mirror load,} 2570 2285 0 0 0.15 0.15 {}
T {diode on the VCK side} 2570 2301 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 2240 0 0 {name=MLOK
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 2210 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 2240 0 0 {name=l228 sig_type=std_logic lab=ldk}
C {lab_pin.sym} 2880 2270 0 1 {name=l229 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 2880 2240 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {check mirror load} 2830 2285 0 0 0.15 0.15 {}
T {Second stage: BAD is pulled up by either comparator reading low (parallel PMOS) and pulled down by a 0.12 uA PTAT sink (none with the core off); a 0.2 pF cap to VDD holds BAD high while VDD ramps; GOOD = NOT BAD, GOODB drives the hysteresis switch} 0 2530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2620 0 0 {name=MQ1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2590 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2620 0 0 {name=l232 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 20 2650 0 1 {name=l233 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 20 2620 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {on while OUT1 is low} -30 2665 0 0 0.15 0.15 {}
T {(VDD below the trip)} -30 2681 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2620 0 0 {name=MQK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 2590 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 2620 0 0 {name=l236 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 280 2650 0 1 {name=l237 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 280 2620 0 1 {name=l238 sig_type=std_logic lab=VDD}
T {on while OUTK is low} 230 2665 0 0 0.15 0.15 {}
T {(core current low)} 230 2681 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2620 0 0 {name=MNQ
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2590 0 1 {name=l239 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 500 2620 0 0 {name=l240 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 2650 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2620 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {sink: a quarter of MNB,} 490 2665 0 0 0.15 0.15 {}
T {0.12 uA, 0 A with the core off} 490 2681 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 2620 0 0 {name=CQ
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 780 2590 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2650 0 0 {name=l244 sig_type=std_logic lab=BAD}
T {BAD hold-up to VDD, about 0.2 pF} 750 2665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2620 0 0 {name=MPI1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2590 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2620 0 0 {name=l246 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 1060 2650 0 1 {name=l247 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1060 2620 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {inverter 1: GOOD} 1010 2665 0 0 0.15 0.15 {}
T {(drives ls_down)} 1010 2681 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2620 0 0 {name=MNI1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2590 0 1 {name=l249 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1280 2620 0 0 {name=l250 sig_type=std_logic lab=BAD}
C {lab_pin.sym} 1320 2650 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2620 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {inverter 1} 1270 2665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2620 0 0 {name=MPI2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2590 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2620 0 0 {name=l254 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1580 2650 0 1 {name=l255 sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 1580 2620 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {inverter 2: GOODB} 1530 2665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2620 0 0 {name=MNI2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 2590 0 1 {name=l257 sig_type=std_logic lab=GOODB}
C {lab_pin.sym} 1800 2620 0 0 {name=l258 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1840 2650 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2620 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {inverter 2} 1790 2665 0 0 0.15 0.15 {}
T {Wire loads} 0 2910 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW_DIV model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l261 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 0 3030 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {wire load DIV} -30 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 3000 0 0 {name=CW_VTH model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 2970 0 0 {name=l263 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 260 3030 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {wire load VTH} 230 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 3000 0 0 {name=CW_VCK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=l265 sig_type=std_logic lab=VCK}
C {lab_pin.sym} 520 3030 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {wire load VCK} 490 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 3000 0 0 {name=CW_OUT1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 2970 0 0 {name=l267 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 780 3030 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {wire load OUT1} 750 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3000 0 0 {name=CW_OUTK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 2970 0 0 {name=l269 sig_type=std_logic lab=OUTK}
C {lab_pin.sym} 1040 3030 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {wire load OUTK} 1010 3045 0 0 0.15 0.15 {}
