v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -1360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -1320 0 0 {name=p3 lab=VBP}
C {ipin.sym} -1400 -1280 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -1400 -1240 0 0 {name=p5 lab=INP}
C {ipin.sym} -1400 -1200 0 0 {name=p6 lab=INM}
C {opin.sym} -1400 -1160 0 0 {name=p7 lab=OUT}
C {ipin.sym} -1400 -1120 0 0 {name=p8 lab=IFLAT}
C {ipin.sym} -1400 -1080 0 0 {name=p9 lab=CAL}
C {ipin.sym} -1400 -1040 0 0 {name=p10 lab=CALB}
C {ipin.sym} -1400 -1000 0 0 {name=p11 lab=OS5}
C {ipin.sym} -1400 -960 0 0 {name=p12 lab=OS4}
C {ipin.sym} -1400 -920 0 0 {name=p13 lab=OS3}
C {ipin.sym} -1400 -880 0 0 {name=p14 lab=OS2}
C {ipin.sym} -1400 -840 0 0 {name=p15 lab=OS1}
C {ipin.sym} -1400 -800 0 0 {name=p16 lab=OS0}
C {ipin.sym} -1400 -760 0 0 {name=p17 lab=OSB5}
C {ipin.sym} -1400 -720 0 0 {name=p18 lab=OSB4}
C {ipin.sym} -1400 -680 0 0 {name=p19 lab=OSB3}
C {ipin.sym} -1400 -640 0 0 {name=p20 lab=OSB2}
C {ipin.sym} -1400 -600 0 0 {name=p21 lab=OSB1}
C {ipin.sym} -1400 -560 0 0 {name=p22 lab=OSB0}
T {ctat_amp: two-stage Miller amplifier of the CTAT loop (Harrison, Connelly, Stair, sec. II.B).
PMOS input pair in weak inversion on a PTAT tail, NMOS mirror load, NMOS common-source second stage,
Miller Cc (cmim) with nulling Rz (rppd). INP = non-inverting (VBE3), INM = inverting (RCT).
CAL=1 (CALB=0): M2's gate moves from INM to INP inside the cell (the pins stay apart), Cc is opened,
OUT is free and fast for the latch, and the offset DAC is lowered by half an LSB (SAR rounds).
Offset DAC: 6 binary bits of I_b = IFLAT/90 (about 11 nA) steered to o1 (bit=1: OUT rises) or d1;
the fixed 1.5 I_b on d1 and the half cell make code 32 = zero; step 2 I_b / gm1 = 0.5 mV.
gm1 = I_D/(n V_T) with I_D PTAT is flat over T, and IFLAT is flat: the step is flat.
Supply: 2 uA (bias) + 1 uA + 4 uA (tail) + 4 uA (second stage) = 11 uA (11.8 uA at tt, 27 C in the
amp_ol bench, schematic: the copies run a little above I_U); the DAC runs on IFLAT from the follower.} -1400 -1900 0 0 0.3 0.3 {}
T {bias: one unit copy -> NMOS diode -> 1 uA into a low-Vov PMOS diode} -60 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1000 0 0 {name=MU1 l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {unit PTAT copy
(bias contract): I_U} 40 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MU2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l5 sig_type=std_logic lab=nu1}
C {lab_pin.sym} -20 -800 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 -770 0 0 {name=l7 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 20 -800 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {unit cascode} 40 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MB1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 sig_type=std_logic lab=nbn}
C {lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 20 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {diode, MB1+MB2:
I_U/2 each} 40 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -600 0 0 {name=MB2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l13 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 180 -600 0 0 {name=l14 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 220 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=MB3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l17 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 380 -600 0 0 {name=l18 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 420 -570 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {one of three:
I_U/2 = 1 uA} 440 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -1000 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -1000 0 0 {name=l22 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 420 -970 0 0 {name=l23 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 420 -1000 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {local PMOS diode, W/L 2 at 1 uA:
Vov about 0.2 V (a unit's is 0.9 V),
so tail and load keep headroom at 2.7 V} 440 -960 0 0 0.15 0.15 {}
T {tail: 4 x MP0 = 4 uA, PTAT} 640 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1000 0 0 {name=MT1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -1000 0 0 {name=l26 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 720 -970 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -1000 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1000 0 0 {name=MT2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -1000 0 0 {name=l30 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 920 -970 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -1000 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -1000 0 0 {name=MT3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -1000 0 0 {name=l34 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1120 -970 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 -1000 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1000 0 0 {name=MT4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -1000 0 0 {name=l38 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1320 -970 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 -1000 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1000 -850 0 0 {name=CWT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -880 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 -820 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {wire: tail across the
pair, ~100 um} 1020 -860 0 0 0.15 0.15 {}
T {input pair, weak inversion; CAL input switch} 640 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -700 0 0 {name=M1 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 -700 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 -670 0 0 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 -700 0 0 {name=l46 sig_type=std_logic lab=tail}
T {M1=M2: W/L 100 at 2 uA, weak inversion,
gm/Id 22/V: gm1 ~ 44 uS, flat over T on
the PTAT tail; 100 um2: sigma Vt 0.45 mV;
bulk on tail (own well): Vsd 0.25 V at 125 C} 840 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -700 0 0 {name=M2 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -700 0 0 {name=l48 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1220 -670 0 0 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 -700 0 0 {name=l50 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -800 0 0 {name=SI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 0 {name=l51 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1480 -800 0 0 {name=l52 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1520 -770 0 0 {name=l53 sig_type=std_logic lab=INM}
C {lab_pin.sym} 1520 -800 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {CAL=0: M2 gate on INM (a gate:
no DC current; NMOS passes 0.9 V
with 1.8 V of Vgs at 2.7 V)} 1540 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -600 0 0 {name=SI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l55 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1480 -600 0 0 {name=l56 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1520 -570 0 0 {name=l57 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1520 -600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {CAL=1: M2 gate on INP,
pins INP/INM stay apart} 1540 -590 0 0 0.15 0.15 {}
T {mirror load and second stage} 640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l59 sig_type=std_logic lab=o1}
C {lab_pin.sym} 780 -400 0 0 {name=l60 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 -370 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 -400 0 0 {name=l64 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 -370 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {M3=M4 8u/4u at 2 uA: Vgs 0.65 V leaves
the input pair headroom at 125 C; 32 um2:
sigma 1.2 mV x gm3/gm1 0.5 at the input} 1240 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 -500 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -530 0 0 {name=l67 sig_type=std_logic lab=o1}
C {lab_pin.sym} 600 -470 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -500 0 0 {name=CWD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 0 {name=l69 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1400 -470 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wires: o1, d1 run
along the DAC} 1410 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -400 0 0 {name=M5 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=l71 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1880 -400 0 0 {name=l72 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1920 -370 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -400 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {second stage: 2 x M3 at 2 x its
current (4 uA): no systematic offset} 1940 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1000 0 0 {name=ML1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1030 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -1000 0 0 {name=l76 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1820 -970 0 0 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 -1000 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {load 4 x MP0 = 4 uA:
OUT reaches VDD - 0.3 V
(follower gate up to 1.7 V
at 2.7 V, -40 C)} 1840 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1000 0 0 {name=ML2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -1000 0 0 {name=l80 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 2020 -970 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 -1000 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1000 0 0 {name=ML3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -1000 0 0 {name=l84 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 2220 -970 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2220 -1000 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1000 0 0 {name=ML4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1030 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -1000 0 0 {name=l88 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 2420 -970 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2420 -1000 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {compensation: CAL opens Cc} 1960 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -700 0 0 {name=SC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l91 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1980 -700 0 0 {name=l92 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 2020 -670 0 0 {name=l93 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2020 -700 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {on the low (o1) side, so an
NMOS does: ~2 kOhm, in series
with Rz} 2040 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -700 0 0 {name=CC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -730 0 0 {name=l95 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2300 -670 0 0 {name=l96 sig_type=std_logic lab=nr}
T {Cc 70u x 70u = 7.4 pF:
loop GBW = gm1/Cc ~ 0.7 MHz,
PM > 80 deg at every corner} 2320 -740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2500 -700 0 0 {name=RZ w=1e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -730 0 0 {name=l97 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2500 -670 0 0 {name=l98 sig_type=std_logic lab=OUT}
T {Rz 1u x 80u = 21 kOhm,
about 1.3/gm2: zero into
the left half plane} 2520 -660 0 0 0.15 0.15 {}
T {offset DAC: unit 1u/32u NMOS = I_b = IFLAT/90 (moderate inversion: 4x the matching of weak inversion per area); steering switches 1u/0.5u} -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MD l=32u w=90u ng=90 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l99 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} -20 200 0 0 {name=l100 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 20 230 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {IFLAT diode: 90 units
(~1.0 uA): I_b ~ 11 nA,
LSB 2 I_b/gm1 = 0.5 mV} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MD5 l=32u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l103 sig_type=std_logic lab=s5}
C {lab_pin.sym} 280 300 0 0 {name=l104 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 320 330 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {bit 5: 32 I_b (1024 um2): the mid-code step
has 0.17 LSB sigma (0.42 with 2u/8u units)} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MW5A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l107 sig_type=std_logic lab=o1}
C {lab_pin.sym} 280 100 0 0 {name=l108 sig_type=std_logic lab=OS5}
C {lab_pin.sym} 320 130 0 0 {name=l109 sig_type=std_logic lab=s5}
C {lab_pin.sym} 320 100 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MW5B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l111 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 100 0 0 {name=l112 sig_type=std_logic lab=OSB5}
C {lab_pin.sym} 520 130 0 0 {name=l113 sig_type=std_logic lab=s5}
C {lab_pin.sym} 520 100 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MD4 l=32u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l115 sig_type=std_logic lab=s4}
C {lab_pin.sym} 680 300 0 0 {name=l116 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 720 330 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {bit 4: 16 I_b} 740 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MW4A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l119 sig_type=std_logic lab=o1}
C {lab_pin.sym} 680 100 0 0 {name=l120 sig_type=std_logic lab=OS4}
C {lab_pin.sym} 720 130 0 0 {name=l121 sig_type=std_logic lab=s4}
C {lab_pin.sym} 720 100 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MW4B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l123 sig_type=std_logic lab=d1}
C {lab_pin.sym} 880 100 0 0 {name=l124 sig_type=std_logic lab=OSB4}
C {lab_pin.sym} 920 130 0 0 {name=l125 sig_type=std_logic lab=s4}
C {lab_pin.sym} 920 100 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MD3 l=32u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l127 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1080 300 0 0 {name=l128 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 1120 330 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {bit 3: 8 I_b} 1140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MW3A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l131 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1080 100 0 0 {name=l132 sig_type=std_logic lab=OS3}
C {lab_pin.sym} 1120 130 0 0 {name=l133 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1120 100 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MW3B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l135 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1280 100 0 0 {name=l136 sig_type=std_logic lab=OSB3}
C {lab_pin.sym} 1320 130 0 0 {name=l137 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1320 100 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MD2 l=32u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l139 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 300 0 0 {name=l140 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 1520 330 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {bit 2: 4 I_b} 1540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MW2A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l143 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1480 100 0 0 {name=l144 sig_type=std_logic lab=OS2}
C {lab_pin.sym} 1520 130 0 0 {name=l145 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1520 100 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MW2B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l147 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1680 100 0 0 {name=l148 sig_type=std_logic lab=OSB2}
C {lab_pin.sym} 1720 130 0 0 {name=l149 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1720 100 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 0 {name=MD1 l=32u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l151 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1880 300 0 0 {name=l152 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 1920 330 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 300 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {bit 1: 2 I_b} 1940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MW1A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l155 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1880 100 0 0 {name=l156 sig_type=std_logic lab=OS1}
C {lab_pin.sym} 1920 130 0 0 {name=l157 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1920 100 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MW1B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l159 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2080 100 0 0 {name=l160 sig_type=std_logic lab=OSB1}
C {lab_pin.sym} 2120 130 0 0 {name=l161 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2120 100 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 300 0 0 {name=MD0 l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l163 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2280 300 0 0 {name=l164 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 2320 330 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 300 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {bit 0: I_b} 2340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MW0A l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l167 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2280 100 0 0 {name=l168 sig_type=std_logic lab=OS0}
C {lab_pin.sym} 2320 130 0 0 {name=l169 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2320 100 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=MW0B l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l171 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2480 100 0 0 {name=l172 sig_type=std_logic lab=OSB0}
C {lab_pin.sym} 2520 130 0 0 {name=l173 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2520 100 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {half cell: two units in series = I_b/2; to o1 when CAL=0,
to d1 when CAL=1: lowers the DAC by half an LSB during CAL} 2640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 300 0 0 {name=MDHA l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l175 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2680 300 0 0 {name=l176 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 2720 330 0 0 {name=l177 sig_type=std_logic lab=shm}
C {lab_pin.sym} 2720 300 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 500 0 0 {name=MDHB l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 0 {name=l179 sig_type=std_logic lab=shm}
C {lab_pin.sym} 2680 500 0 0 {name=l180 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 2720 530 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 500 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 0 {name=MWHA l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l183 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2680 100 0 0 {name=l184 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 2720 130 0 0 {name=l185 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2720 100 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MWHB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l187 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2880 100 0 0 {name=l188 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2920 130 0 0 {name=l189 sig_type=std_logic lab=sh}
C {lab_pin.sym} 2920 100 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {fixed 1.5 I_b into d1 (a unit and a half cell):
with the half cell on o1, code 32 = zero correction} 3140 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=MDF1 l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l191 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3180 300 0 0 {name=l192 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 3220 330 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 300 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 300 0 0 {name=MDF2A l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l195 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3380 300 0 0 {name=l196 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 3420 330 0 0 {name=l197 sig_type=std_logic lab=sfm}
C {lab_pin.sym} 3420 300 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 500 0 0 {name=MDF2B l=32u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 470 0 0 {name=l199 sig_type=std_logic lab=sfm}
C {lab_pin.sym} 3380 500 0 0 {name=l200 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 3420 530 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 500 0 0 {name=l202 sig_type=std_logic lab=VSS}
