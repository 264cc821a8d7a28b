v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -550 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=INM}
C {opin.sym} -400 -450 0 0 {name=p6 lab=Q}
T {latch: StrongARM comparator (NMOS input pair), two inverters and a NOR SR latch that holds
the decision. CLK low: reset PMOS precharge op, on, dp, dm to VDD, no static current; the SR
latch holds Q. CLK rising: decide; Q = 1 when INP > INM (on falls, sp rises, sets the latch).
The inverters give op and on equal loads whatever Q was: an SR latch on op/on directly made a
state-dependent load (several mV of hysteresis). All devices sg13_hv.} -400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset on: min L, 0.5u: precharge in ns, little C} 40 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross P: 1u/0.45u, regeneration; small C for 0.5 uA} 240 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=op}
C {lab_pin.sym} 220 -570 0 0 {name=l7 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross P, as M6} 440 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -630 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l10 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 -570 0 0 {name=l11 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset op, as M8} 640 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -630 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 -570 0 0 {name=l15 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset dp: no memory of the last decision} 840 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -630 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 -570 0 0 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} 820 -600 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset dm, as M10} 1040 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -630 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 -570 0 0 {name=l23 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1020 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cross N: 1u/0.45u} 240 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -330 0 0 {name=l25 sig_type=std_logic lab=on}
C {lab_pin.sym} 180 -300 0 0 {name=l26 sig_type=std_logic lab=op}
C {lab_pin.sym} 220 -270 0 0 {name=l27 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 -300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cross N, as M4} 440 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -330 0 0 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} 380 -300 0 0 {name=l30 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 -270 0 0 {name=l31 sig_type=std_logic lab=dm}
C {lab_pin.sym} 420 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input +: 4u/1u, sigma Vth 3.5 mV each (7 mV um / 2 um); pair 5 mV, / amp gain in CAL} 240 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -130 0 0 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 -100 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -70 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input -, as M2} 440 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 0 {name=l37 sig_type=std_logic lab=dm}
C {lab_pin.sym} 380 -100 0 0 {name=l38 sig_type=std_logic lab=INM}
C {lab_pin.sym} 420 -70 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -100 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail: 2u/0.45u, low Vds so INP/INM at 1.3 V common mode still decide at ss, -40 C} 340 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 70 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 130 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire load on, estimate} 620 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -330 0 0 {name=l45 sig_type=std_logic lab=on}
C {lab_pin.sym} 600 -270 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire load op, estimate} 820 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -330 0 0 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 800 -270 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {sp = NOT on, rp = NOT op: N 1u / P 0.5u puts the switching point low, so they flip only once
regeneration has split op and on} 1380 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -600 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l50 sig_type=std_logic lab=on}
C {lab_pin.sym} 1420 -570 0 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1420 -600 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1380 -300 0 0 {name=l54 sig_type=std_logic lab=on}
C {lab_pin.sym} 1420 -270 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 1620 -570 0 0 {name=l59 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1620 -600 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l61 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1580 -300 0 0 {name=l62 sig_type=std_logic lab=op}
C {lab_pin.sym} 1620 -270 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NOR SR latch: qi = NOR(rp, qb), qb = NOR(sp, qi); sp = rp = 0 (reset phase) holds.
PMOS stacks 1u/0.45u, NMOS 0.5u/0.45u: only the other NOR and the Q inverter as load} 1780 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -700 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -700 0 0 {name=l66 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1820 -670 0 0 {name=l67 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1820 -700 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -500 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 0 {name=l69 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1780 -500 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -470 0 0 {name=l71 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1820 -500 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l73 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1780 -300 0 0 {name=l74 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1820 -270 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l77 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1780 -100 0 0 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -70 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -700 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -700 0 0 {name=l82 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2020 -670 0 0 {name=l83 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2020 -700 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l85 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1980 -500 0 0 {name=l86 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2020 -470 0 0 {name=l87 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 -500 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1980 -300 0 0 {name=l90 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2020 -270 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -300 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1980 -100 0 0 {name=l94 sig_type=std_logic lab=qi}
C {lab_pin.sym} 2020 -70 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Q = NOT qb = qi, P 2u / N 1u: drives ls_down in a few ns} 2240 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -630 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -600 0 0 {name=l98 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 -570 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 -600 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l101 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2180 -300 0 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 -270 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -300 0 0 {name=l104 sig_type=std_logic lab=VSS}
