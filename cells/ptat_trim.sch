v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VBPC}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 150 0 0 {name=p6 lab=T5}
C {ipin.sym} -400 180 0 0 {name=p7 lab=T4}
C {ipin.sym} -400 210 0 0 {name=p8 lab=T3}
C {ipin.sym} -400 240 0 0 {name=p9 lab=T2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=T1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=T0}
C {ipin.sym} -400 330 0 0 {name=p12 lab=TB5}
C {ipin.sym} -400 360 0 0 {name=p13 lab=TB4}
C {ipin.sym} -400 390 0 0 {name=p14 lab=TB3}
C {ipin.sym} -400 420 0 0 {name=p15 lab=TB2}
C {ipin.sym} -400 450 0 0 {name=p16 lab=TB1}
C {ipin.sym} -400 480 0 0 {name=p17 lab=TB0}
T {ptat_trim: always-on PTAT current plus six binary PTAT bits, each steered to VREF (T=1) or VSS (T=0)} -400 -120 0 0 0.4 0.4 {}
T {Typed out by cells/gen_core_cells.py from its device list: edit there.} -400 -70 0 0 0.25 0.25 {}
T {Always-on: 2 cascoded unit pairs + a 1/16-unit and a 1/32-unit branch = 2.09375 I_U = 268 LSB, plus the ladder's terminating LSB: I_PTAT,out = (269 + code) I_U/128; at code 32 about 0.38 V on R_OUT, and the flattest code near 32} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA1_1
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=na1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {always-on unit pair: I_U, as two} -30 45 0 0 0.15 0.15 {}
T {2u halves like the core's units} -30 61 0 0 0.15 0.15 {}
T {(two halves carry 2 % more than} -30 77 0 0 0.15 0.15 {}
T {one 4u device)} -30 93 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MAC1_1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=na1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {unit cascode (two halves)} 230 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MA1_2
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=na1}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MAC1_2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=na1}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MA2_1
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MAC2_1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MA2_2
l=20u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MAC2_2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=na2}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MS1
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 30 0 1 {name=l35 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 2100 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {1/16 unit: four 1u/20u} 2050 45 0 0 0.15 0.15 {}
T {in series = I_U/16 = 8 LSB} 2050 61 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 0 0 0 {name=MS2
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 -30 0 1 {name=l37 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2360 30 0 1 {name=l39 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 2360 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MS3
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 1 {name=l41 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 2580 0 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 30 0 1 {name=l43 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 2620 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 0 0 0 {name=MS4
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 -30 0 1 {name=l45 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 2840 0 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2880 30 0 1 {name=l47 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 2880 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MSC
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l49 sig_type=std_logic lab=ns4}
C {lab_pin.sym} -20 220 0 0 {name=l50 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 250 0 1 {name=l51 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 220 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {its cascode} -30 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MT1
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 190 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 220 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 250 0 1 {name=l55 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 280 220 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {1/32 unit: eight 1u/20u} 230 265 0 0 0.15 0.15 {}
T {in series = I_U/32 = 4 LSB} 230 281 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MT2
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 190 0 1 {name=l57 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 500 220 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 250 0 1 {name=l59 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 540 220 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MT3
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 190 0 1 {name=l61 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 760 220 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 250 0 1 {name=l63 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 800 220 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MT4
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 190 0 1 {name=l65 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 1020 220 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 250 0 1 {name=l67 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 1060 220 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MT5
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 190 0 1 {name=l69 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 1280 220 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 250 0 1 {name=l71 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 1320 220 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MT6
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 190 0 1 {name=l73 sig_type=std_logic lab=nt5}
C {lab_pin.sym} 1540 220 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 250 0 1 {name=l75 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 1580 220 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=MT7
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 190 0 1 {name=l77 sig_type=std_logic lab=nt6}
C {lab_pin.sym} 1800 220 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1840 250 0 1 {name=l79 sig_type=std_logic lab=nt7}
C {lab_pin.sym} 1840 220 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 220 0 0 {name=MT8
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 190 0 1 {name=l81 sig_type=std_logic lab=nt7}
C {lab_pin.sym} 2060 220 0 0 {name=l82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 250 0 1 {name=l83 sig_type=std_logic lab=nt8}
C {lab_pin.sym} 2100 220 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 220 0 0 {name=MTC
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 190 0 1 {name=l85 sig_type=std_logic lab=nt8}
C {lab_pin.sym} 2320 220 0 0 {name=l86 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2360 250 0 1 {name=l87 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2360 220 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {its cascode} 2310 265 0 0 0.15 0.15 {}
T {Binary bits from a PMOS M-2M current divider (all gates at VBP, all bulks at VDD): series element M = one 1u/10u device (small, to keep VBP's load light), shunt 2M = two in series; the ladder from VDD carries I_U/2 and halves at each node: bit5 = I_U/4 = 32 LSB ... bit0 = I_U/128 = 1 LSB (1.25 mV at VREF); every branch end sits about 1 V, deep in saturation, so the division holds} 0 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MLS0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 630 0 1 {name=l91 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 20 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {series M: 1u/10u} -30 645 0 0 0.15 0.15 {}
T {(half a unit's W/L)} -30 661 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=MLS1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 570 0 1 {name=l93 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 240 600 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 630 0 1 {name=l95 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 280 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MLS2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 570 0 1 {name=l97 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 500 600 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 630 0 1 {name=l99 sig_type=std_logic lab=nl3}
C {lab_pin.sym} 540 600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MLS3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 570 0 1 {name=l101 sig_type=std_logic lab=nl3}
C {lab_pin.sym} 760 600 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 630 0 1 {name=l103 sig_type=std_logic lab=nl4}
C {lab_pin.sym} 800 600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MLS4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 570 0 1 {name=l105 sig_type=std_logic lab=nl4}
C {lab_pin.sym} 1020 600 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 630 0 1 {name=l107 sig_type=std_logic lab=nl5}
C {lab_pin.sym} 1060 600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MLA5
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 630 0 1 {name=l111 sig_type=std_logic lab=nm5}
C {lab_pin.sym} 1320 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {shunt 2M of bit 5:} 1270 645 0 0 0.15 0.15 {}
T {two 1u/10u in series} 1270 661 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MLB5
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 570 0 1 {name=l113 sig_type=std_logic lab=nm5}
C {lab_pin.sym} 1540 600 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 630 0 1 {name=l115 sig_type=std_logic lab=br5}
C {lab_pin.sym} 1580 600 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 600 0 0 {name=MLA4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 570 0 1 {name=l117 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 1800 600 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1840 630 0 1 {name=l119 sig_type=std_logic lab=nm4}
C {lab_pin.sym} 1840 600 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {shunt of bit 4} 1790 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 600 0 0 {name=MLB4
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 570 0 1 {name=l121 sig_type=std_logic lab=nm4}
C {lab_pin.sym} 2060 600 0 0 {name=l122 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 630 0 1 {name=l123 sig_type=std_logic lab=br4}
C {lab_pin.sym} 2100 600 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 600 0 0 {name=MLA3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 570 0 1 {name=l125 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 2320 600 0 0 {name=l126 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2360 630 0 1 {name=l127 sig_type=std_logic lab=nm3}
C {lab_pin.sym} 2360 600 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {shunt of bit 3} 2310 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 600 0 0 {name=MLB3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 570 0 1 {name=l129 sig_type=std_logic lab=nm3}
C {lab_pin.sym} 2580 600 0 0 {name=l130 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 630 0 1 {name=l131 sig_type=std_logic lab=br3}
C {lab_pin.sym} 2620 600 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 600 0 0 {name=MLA2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 570 0 1 {name=l133 sig_type=std_logic lab=nl3}
C {lab_pin.sym} 2840 600 0 0 {name=l134 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2880 630 0 1 {name=l135 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 2880 600 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {shunt of bit 2} 2830 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=MLB2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 790 0 1 {name=l137 sig_type=std_logic lab=nm2}
C {lab_pin.sym} -20 820 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 850 0 1 {name=l139 sig_type=std_logic lab=br2}
C {lab_pin.sym} 20 820 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 820 0 0 {name=MLA1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 790 0 1 {name=l141 sig_type=std_logic lab=nl4}
C {lab_pin.sym} 240 820 0 0 {name=l142 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 850 0 1 {name=l143 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 280 820 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {shunt of bit 1} 230 865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 820 0 0 {name=MLB1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 790 0 1 {name=l145 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 500 820 0 0 {name=l146 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 850 0 1 {name=l147 sig_type=std_logic lab=br1}
C {lab_pin.sym} 540 820 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 820 0 0 {name=MLA0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 790 0 1 {name=l149 sig_type=std_logic lab=nl5}
C {lab_pin.sym} 760 820 0 0 {name=l150 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 850 0 1 {name=l151 sig_type=std_logic lab=nm0}
C {lab_pin.sym} 800 820 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {shunt of bit 0} 750 865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 820 0 0 {name=MLB0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 790 0 1 {name=l153 sig_type=std_logic lab=nm0}
C {lab_pin.sym} 1020 820 0 0 {name=l154 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 850 0 1 {name=l155 sig_type=std_logic lab=br0}
C {lab_pin.sym} 1060 820 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 820 0 0 {name=MLTA
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 790 0 1 {name=l157 sig_type=std_logic lab=nl5}
C {lab_pin.sym} 1280 820 0 0 {name=l158 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 850 0 1 {name=l159 sig_type=std_logic lab=nmt}
C {lab_pin.sym} 1320 820 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {terminating 2M: one LSB,} 1270 865 0 0 0.15 0.15 {}
T {always to VREF} 1270 881 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 820 0 0 {name=MLTB
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 790 0 1 {name=l161 sig_type=std_logic lab=nmt}
C {lab_pin.sym} 1540 820 0 0 {name=l162 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 850 0 1 {name=l163 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1580 820 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {Steering: PMOS pair per bit, T=1 -> VREF (gate TB low), T=0 -> VSS (gate T low); the ladder's load never changes} 0 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MSV5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l165 sig_type=std_logic lab=br5}
C {lab_pin.sym} -20 1200 0 0 {name=l166 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 20 1230 0 1 {name=l167 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 1200 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {bit 5 to VREF} -30 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=MSG5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1170 0 1 {name=l169 sig_type=std_logic lab=br5}
C {lab_pin.sym} 240 1200 0 0 {name=l170 sig_type=std_logic lab=T5}
C {lab_pin.sym} 280 1230 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {bit 5 to VSS} 230 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=MSV4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1170 0 1 {name=l173 sig_type=std_logic lab=br4}
C {lab_pin.sym} 500 1200 0 0 {name=l174 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 540 1230 0 1 {name=l175 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 1200 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {bit 4 to VREF} 490 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1200 0 0 {name=MSG4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1170 0 1 {name=l177 sig_type=std_logic lab=br4}
C {lab_pin.sym} 760 1200 0 0 {name=l178 sig_type=std_logic lab=T4}
C {lab_pin.sym} 800 1230 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1200 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {bit 4 to VSS} 750 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1200 0 0 {name=MSV3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1170 0 1 {name=l181 sig_type=std_logic lab=br3}
C {lab_pin.sym} 1020 1200 0 0 {name=l182 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1060 1230 0 1 {name=l183 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 1200 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {bit 3 to VREF} 1010 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1200 0 0 {name=MSG3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1170 0 1 {name=l185 sig_type=std_logic lab=br3}
C {lab_pin.sym} 1280 1200 0 0 {name=l186 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1320 1230 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1200 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {bit 3 to VSS} 1270 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1200 0 0 {name=MSV2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1170 0 1 {name=l189 sig_type=std_logic lab=br2}
C {lab_pin.sym} 1540 1200 0 0 {name=l190 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1580 1230 0 1 {name=l191 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1580 1200 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {bit 2 to VREF} 1530 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1200 0 0 {name=MSG2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1170 0 1 {name=l193 sig_type=std_logic lab=br2}
C {lab_pin.sym} 1800 1200 0 0 {name=l194 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1840 1230 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1200 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {bit 2 to VSS} 1790 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1200 0 0 {name=MSV1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1170 0 1 {name=l197 sig_type=std_logic lab=br1}
C {lab_pin.sym} 2060 1200 0 0 {name=l198 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2100 1230 0 1 {name=l199 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 1200 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {bit 1 to VREF} 2050 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1200 0 0 {name=MSG1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1170 0 1 {name=l201 sig_type=std_logic lab=br1}
C {lab_pin.sym} 2320 1200 0 0 {name=l202 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2360 1230 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1200 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {bit 1 to VSS} 2310 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1200 0 0 {name=MSV0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1170 0 1 {name=l205 sig_type=std_logic lab=br0}
C {lab_pin.sym} 2580 1200 0 0 {name=l206 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 2620 1230 0 1 {name=l207 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2620 1200 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {bit 0 to VREF} 2570 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1200 0 0 {name=MSG0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 1170 0 1 {name=l209 sig_type=std_logic lab=br0}
C {lab_pin.sym} 2840 1200 0 0 {name=l210 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2880 1230 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 1200 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {bit 0 to VSS} 2830 1245 0 0 0.15 0.15 {}
T {Wire load} 0 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1580 0 0 {name=CW_VREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1550 0 0 {name=l213 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 1610 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {wire load VREF} -30 1625 0 0 0.15 0.15 {}
