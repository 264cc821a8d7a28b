v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -550 0 0 {name=p4 lab=A}
C {opin.sym} -400 -500 0 0 {name=p5 lab=Y}
C {opin.sym} -400 -450 0 0 {name=p6 lab=YB}
T {ls_up: VDDD (1.08-1.32 V) to VDD (2.7-3.6 V). Cross-coupled hv PMOS load, hv NMOS pull-downs
driven by A and by ab (a thin-oxide inverter on VDDD). No static current in either state.
xn = NOT A and xp = A at VDD level; Y = NOT xn = A, YB = NOT xp = NOT A, both buffered.} -400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {VDDD inverter, thin oxide: sees VDDD only; 1u/0.13u} 40 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u/0.13u} 40 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -270 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross P: weak (0.3u/2u) so a 1.08 V gate on MN1 wins at ss, -40 C} 340 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -630 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=xp}
C {lab_pin.sym} 320 -570 0 0 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 320 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross P, as MP1} 540 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -630 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -600 0 0 {name=l14 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 -570 0 0 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down: 2u/0.45u, about 60 uA at Vgs 1.08 V (ss, -40 C)} 340 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -330 0 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 -300 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -270 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, as MN1} 540 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -330 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 480 -300 0 0 {name=l22 sig_type=std_logic lab=ab}
C {lab_pin.sym} 520 -270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Y driver: P 2u / N 1u, L min; loads are switch gates or the latch CLK (about 30 fF)} 840 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -630 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l26 sig_type=std_logic lab=xn}
C {lab_pin.sym} 820 -570 0 0 {name=l27 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -600 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 -300 0 0 {name=l30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 820 -270 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {YB driver, as the Y driver; loads xp as MP3/MN3 load xn} 1140 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -630 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -600 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1120 -570 0 0 {name=l35 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1120 -600 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l37 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1080 -300 0 0 {name=l38 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1120 -270 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
