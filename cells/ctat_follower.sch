v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -1360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -1320 0 0 {name=p3 lab=VBP}
C {ipin.sym} -1200 -1280 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -1200 -1240 0 0 {name=p5 lab=G}
C {iopin.sym} -1200 -1200 0 0 {name=p6 lab=S}
C {opin.sym} -1200 -1160 0 0 {name=p7 lab=ICTAT}
C {opin.sym} -1200 -1120 0 0 {name=p8 lab=VGR}
C {opin.sym} -1200 -1080 0 0 {name=p9 lab=IFLAT}
C {ipin.sym} -1200 -1040 0 0 {name=p10 lab=CAL}
C {ipin.sym} -1200 -1000 0 0 {name=p11 lab=CALB}
T {ctat_follower: NMOS source follower MF whose source S is RCT (R_CTAT to VSS is in vref_core): it forces
V_BE3 across R_CTAT (I_CTAT about 7.4 uA at tt, 27 C). Its drain current runs through a self-biased cascode
PMOS diode (MT1/MC1 with RB: gate of MT1 at X, cascode gate at Y = X - I RB) and is copied 1:1 out of ICTAT
(into VREF, where R_OUT sits), 1/12 into IFLAT and 1/12 into the VGR replica.
IFLAT = I_CTAT/12 + I_U/5 (about 1.0 uA): 0.62 CTAT to 0.38 PTAT, the share that makes the amplifier's
DAC step (IFLAT / gm1, gm1 of a weak-inversion pair on a PTAT tail) flattest from -40 to 125 C.
VGR = V_BE(QR) + V_GS(MR): MR is MF/12 at I_CTAT/12 on two npn13G2 at about Q3's density, so VGR is the
follower's closed-loop gate voltage (within 20 mV): the latch threshold, and the gate hold during CAL. MR also gets I_U/5 (MQ1..MQ6) so VGR has no off state.
Gate hold: TG1 (G - GI) conducts when CAL=0; TG2 (VGR - GI) when CAL=1, so I_CTAT keeps flowing during
calibration, V_REF stays near its value, and the loop closes with no slew. Transmission gates,
since an NMOS alone cannot pass 1.7 V at 2.7 V. Supply: 2 x I_CTAT + 2 x (I_CTAT/12 + I_U/5): 17.5 uA at tt, 27 C (amp_ol bench, schematic).} -1200 -1950 0 0 0.3 0.3 {}
T {cascoded PMOS mirror, self-biased by RB} -60 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1000 0 0 {name=MT1 l=20u w=96u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -970 0 0 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MT1=MT2: 96u/20u (12 x 8u): 1920 um2, sigma Vt
0.11 mV, Vov about 0.42 V: copy sigma about 0.07%
of I_CTAT (about 0.5 mV on V_REF; at 10u it was 1 mV)} 40 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MC1 l=2u w=96u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l5 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -670 0 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -700 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {cascodes 96u/2u: Vsg below MT's,
so MT keeps Vsd = I RB + Vsg(MT) - Vsg(MC)
(0.38 V at 2.7 V, -40 C, ss)} 40 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -450 0 0 {name=RB w=1e-6 l=260e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -480 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 100 -420 0 0 {name=l10 sig_type=std_logic lab=Y}
T {RB 1u x 260u = 67 kOhm:
I RB 0.4-0.7 V: the cascodes' self-bias
gives MT1..MT4 that much more V_SD (H3),
and the copy follows VDD less at fast_hot} 120 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1000 0 0 {name=MT2 l=20u w=96u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -1000 0 0 {name=l12 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 -970 0 0 {name=l13 sig_type=std_logic lab=t2}
C {lab_pin.sym} 320 -1000 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MC2 l=2u w=96u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l15 sig_type=std_logic lab=t2}
C {lab_pin.sym} 280 -700 0 0 {name=l16 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 -670 0 0 {name=l17 sig_type=std_logic lab=ICTAT}
C {lab_pin.sym} 320 -700 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {1:1 copy into VREF} 340 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1000 0 0 {name=MT3 l=20u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -1000 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -970 0 0 {name=l21 sig_type=std_logic lab=t3}
C {lab_pin.sym} 620 -1000 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {one finger of MT1:
I_CTAT/12 to IFLAT} 640 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l23 sig_type=std_logic lab=t3}
C {lab_pin.sym} 580 -700 0 0 {name=l24 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 -670 0 0 {name=l25 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 620 -700 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1000 0 0 {name=MT4 l=20u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -1000 0 0 {name=l28 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -970 0 0 {name=l29 sig_type=std_logic lab=t4}
C {lab_pin.sym} 920 -1000 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {one finger of MT1:
I_CTAT/12 to the replica} 940 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l31 sig_type=std_logic lab=t4}
C {lab_pin.sym} 880 -700 0 0 {name=l32 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 -670 0 0 {name=l33 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 920 -700 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} -200 -850 0 0 {name=CWX model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 -880 0 0 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} -200 -820 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 -550 0 0 {name=CWY model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 -580 0 0 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} -200 -520 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {wires: X and Y run along
the 4 mirror devices, ~200 um} -400 -720 0 0 0.15 0.15 {}
T {follower} -60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MF l=1u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l39 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 -200 0 0 {name=l40 sig_type=std_logic lab=GI}
C {lab_pin.sym} 20 -170 0 0 {name=l41 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {MF 48u/1u (12 x 4u) near weak inversion:
gm ~ 0.15 mS >> 1/R_CTAT (follower gain 0.9),
V_GS small, so the amplifier's OUT stays
below VDD - 0.3 V at 2.7 V, -40 C} 40 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -200 -100 0 0 {name=CWG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l43 sig_type=std_logic lab=GI}
C {lab_pin.sym} -200 -70 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {pTAT part of IFLAT: I_U/5, unit cascode} 1240 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1000 0 0 {name=MP1 l=50u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -1000 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 -970 0 0 {name=l47 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1320 -1000 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MP1 2u/50u: W/L a fifth of a unit's, I_U/5 at a
unit's Vov; 2u wide like the core's halves, and a
quarter of five units' gate area on VBP (whose
load sets the core's start-up)} 1340 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -250 0 0 {name=MP6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l65 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1280 -250 0 0 {name=l66 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 -220 0 0 {name=l67 sig_type=std_logic lab=IFLAT}
C {lab_pin.sym} 1320 -250 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {unit cascode} 1340 -240 0 0 0.15 0.15 {}
T {vGR replica} 840 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=MR l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l69 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 880 -400 0 0 {name=l70 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 920 -370 0 0 {name=l71 sig_type=std_logic lab=NR}
C {lab_pin.sym} 920 -400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MR = two fingers of MF (1/6) at I_CTAT/12 + I_U/5:
V_GS within 15 mV of MF's from -40 to 125 C,
same body bias (source at a V_BE)} 940 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 920 -230 0 0 {name=l73 sig_type=std_logic lab=NR}
C {lab_pin.sym} 880 -200 0 0 {name=l74 sig_type=std_logic lab=NR}
C {lab_pin.sym} 920 -170 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 -200 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1120 -230 0 0 {name=l77 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1080 -200 0 0 {name=l78 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 -170 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -200 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 920 -30 0 0 {name=l101 sig_type=std_logic lab=NR}
C {lab_pin.sym} 880 0 0 0 {name=l102 sig_type=std_logic lab=NR}
C {lab_pin.sym} 920 30 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1120 -30 0 0 {name=l105 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1080 0 0 0 {name=l106 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1120 30 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {QR1..QR4 diode-connected: (I_CTAT/12 + I_U/5)/4 = 0.26 uA each at 27 C, Q3's 0.25 uA per unit.
selft=0: self-heating under 20 mK at these currents, and the kit's thermal node stalls cold} 860 60 0 0 0.15 0.15 {}
T {pTAT kick of the replica: MQ1 2u/50u as MP1 = I_U/5 into VGR} 1840 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -1000 0 0 {name=MQ1 l=50u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1030 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -1000 0 0 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 -970 0 0 {name=l111 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1920 -1000 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {without it, VGR fed by the follower's own current has a stable
off state in CAL (follower off -> no replica current -> VGR low):
a power-up in CAL could hold I_CTAT at 0, and the operating point
of the CAL-held loop did not converge} 1940 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -250 0 0 {name=MQ6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l129 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1880 -250 0 0 {name=l130 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1920 -220 0 0 {name=l131 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 1920 -250 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 700 -250 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l81 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 700 -220 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {gate hold: TG1 G-GI when CAL=0, TG2 VGR-GI when CAL=1} 1640 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=TG1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 0 {name=l83 sig_type=std_logic lab=G}
C {lab_pin.sym} 1680 -600 0 0 {name=l84 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1720 -570 0 0 {name=l85 sig_type=std_logic lab=GI}
C {lab_pin.sym} 1720 -600 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {TG 2u/0.5u pairs: ~20 kOhm
on MF's ~0.1 pF gate: pole
far above the loop's UGF} 1740 -590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -300 0 0 {name=TG1N l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l87 sig_type=std_logic lab=G}
C {lab_pin.sym} 1680 -300 0 0 {name=l88 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1720 -270 0 0 {name=l89 sig_type=std_logic lab=GI}
C {lab_pin.sym} 1720 -300 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=TG2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l91 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 2080 -600 0 0 {name=l92 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 2120 -570 0 0 {name=l93 sig_type=std_logic lab=GI}
C {lab_pin.sym} 2120 -600 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -300 0 0 {name=TG2N l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l95 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 2080 -300 0 0 {name=l96 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2120 -270 0 0 {name=l97 sig_type=std_logic lab=GI}
C {lab_pin.sym} 2120 -300 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 -450 0 0 {name=CWI model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -480 0 0 {name=l99 sig_type=std_logic lab=ICTAT}
C {lab_pin.sym} 400 -420 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire: ICTAT
toward VREF} 420 -440 0 0 0.15 0.15 {}
