v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -1360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -1320 0 0 {name=p3 lab=NBP}
C {ipin.sym} -1200 -1280 0 0 {name=p4 lab=IFLAT}
C {ipin.sym} -1200 -1240 0 0 {name=p5 lab=VGR}
C {ipin.sym} -1200 -1200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -1200 -1160 0 0 {name=p7 lab=O1}
C {iopin.sym} -1200 -1120 0 0 {name=p8 lab=D1}
C {ipin.sym} -1200 -1080 0 0 {name=p9 lab=CAL}
C {ipin.sym} -1200 -1040 0 0 {name=p10 lab=PRE}
C {ipin.sym} -1200 -1000 0 0 {name=p11 lab=PREB}
C {opin.sym} -1200 -960 0 0 {name=p12 lab=CCLOSE}
T {ctat_preset: with CAL and PRE high, an auxiliary pair on ctat_amp's first stage compares OUT with VGR,
so OUT stands at the follower's held gate voltage when CAL falls.} -1200 -1650 0 0 0.3 0.3 {}
T {auxiliary tail} -60 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1000 0 0 {name=MAT1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=atail}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1000 0 0 {name=MAT2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -1000 0 0 {name=l6 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 220 -970 0 0 {name=l7 sig_type=std_logic lab=atail}
C {lab_pin.sym} 220 -1000 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1000 0 0 {name=MAT3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -1000 0 0 {name=l10 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 420 -970 0 0 {name=l11 sig_type=std_logic lab=atail}
C {lab_pin.sym} 420 -1000 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1000 0 0 {name=MAT4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -1000 0 0 {name=l14 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 620 -970 0 0 {name=l15 sig_type=std_logic lab=atail}
C {lab_pin.sym} 620 -1000 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {4 x MP0 of ctat_amp = 4 uA, as the main tail.
Idle, the pair is off and atail rises to VDD,
where the tail carries no current; no switch
is needed, so none can overlap another} 40 -960 0 0 0.15 0.15 {}
T {auxiliary pair} -60 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MA1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l17 sig_type=std_logic lab=atail}
C {lab_pin.sym} -20 -700 0 0 {name=l18 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 20 -670 0 0 {name=l19 sig_type=std_logic lab=da1}
C {lab_pin.sym} 20 -700 0 0 {name=l20 sig_type=std_logic lab=atail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 0 {name=MA2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l21 sig_type=std_logic lab=atail}
C {lab_pin.sym} 380 -700 0 0 {name=l22 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 420 -670 0 0 {name=l23 sig_type=std_logic lab=da2}
C {lab_pin.sym} 420 -700 0 0 {name=l24 sig_type=std_logic lab=atail}
T {MA1=MA2 40u/1u at 2 uA: gm about 0.85 x gm1, so
the preset loop is about as fast as the main one;
VGR on the O1 side (non-inverting), OUT on D1;
bulk on atail, as the main pair} 440 -690 0 0 0.15 0.15 {}
T {switches to the first stage} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=SD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l25 sig_type=std_logic lab=O1}
C {lab_pin.sym} -20 -400 0 0 {name=l26 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 -370 0 0 {name=l27 sig_type=std_logic lab=da1}
C {lab_pin.sym} 20 -400 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=SD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l29 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 -400 0 0 {name=l30 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 -370 0 0 {name=l31 sig_type=std_logic lab=da2}
C {lab_pin.sym} 420 -400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {idle, O1 and D1 carry one off switch each,
its far side near VSS, as the DAC's switches do} 440 -390 0 0 0.15 0.15 {}
loop is compensated as the main one} 840 -390 0 0 0.15 0.15 {}
T {idle ties} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MK1 l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l37 sig_type=std_logic lab=da1}
C {lab_pin.sym} -20 -100 0 0 {name=l38 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 20 -70 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MK2 l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l41 sig_type=std_logic lab=da2}
C {lab_pin.sym} 380 -100 0 0 {name=l42 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 420 -70 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {DAC units of about 11 nA, always on: they hold the idle
drains near VSS and take 0.5 % of each side alike in PRE.
Switched ties to the rails shorted O1 and D1 to VSS
while PRE and PREB crossed, and V_REF dipped 2.8 %} 440 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=SU1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l46 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 820 -70 0 0 {name=l47 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 820 -100 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=SU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l50 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1020 -70 0 0 {name=l51 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 1020 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {PRE low: gates on VDD, also while VDD ramps.
Ties of 30 nA fed from NBP left the gates
floating before the core ran, and a start-up
with VDD late stopped at 52 us} 1040 -90 0 0 0.15 0.15 {}
T {gates on VGR and OUT in PRE} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=SG1N l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l53 sig_type=std_logic lab=ga1}
C {lab_pin.sym} -20 200 0 0 {name=l54 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 230 0 0 {name=l55 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 20 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=SG1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=VGR}
C {lab_pin.sym} -20 400 0 0 {name=l58 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 430 0 0 {name=l59 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=SG2N l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l61 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 380 200 0 0 {name=l62 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 230 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 200 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=SG2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 420 430 0 0 {name=l67 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 420 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {alike transmission gates keep the
latch's two inputs loaded alike} 440 210 0 0 0.15 0.15 {}
T {Cc switch drive: CCLOSE = NAND(CAL, PREB)} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MC1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l902 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 730 0 0 {name=l903 sig_type=std_logic lab=CCLOSE}
C {lab_pin.sym} 20 700 0 0 {name=l904 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MC2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l905 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l906 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 220 730 0 0 {name=l907 sig_type=std_logic lab=CCLOSE}
C {lab_pin.sym} 220 700 0 0 {name=l908 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MC3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l909 sig_type=std_logic lab=CCLOSE}
C {lab_pin.sym} -20 900 0 0 {name=l910 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 930 0 0 {name=l911 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 900 0 0 {name=l912 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MC4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l913 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 1100 0 0 {name=l914 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 1130 0 0 {name=l915 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l916 sig_type=std_logic lab=VSS}
T {Cc closed with the loop (CAL low) and in PRE, open
in the search. A second switch beside ctat_amp's SC
would close it too, but left its free plate between two
off switches, and the DC searches lost fast_hot samples} 240 740 0 0 0.15 0.15 {}
