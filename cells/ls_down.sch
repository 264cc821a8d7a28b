v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=A}
C {opin.sym} -400 -550 0 0 {name=p4 lab=Y}
T {ls_down: VDD-level A to VDDD-level Y, non-inverting: two inverters on VDDD, hv devices
(the thick gates of MD1/MD2 take A up to 3.6 V). Y never exceeds VDDD: its driver sits on VDDD.
A at 0 V (VDD absent) gives Y = 0 = not ready. No static current.} -400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MD1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak on purpose, 0.5u/1u: an rises slowly, so the Miller kick through MD3/MD4 cannot lift Y
above VDDD + 0.1 V (2u/0.45u lifted it 0.16 V at tt); still a few ns at ss, -40 C, 1.08 V} 40 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MD2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5u/0.45u: the VDD-level gate gives it ample drive} 40 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -270 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output P 1u / N 0.5u: the load is one sg13g2_buf_1 input (about 3 fF); small Cgd} 340 -560 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -630 0 0 {name=l9 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=an}
C {lab_pin.sym} 320 -570 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 -600 0 0 {name=l12 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MD4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=an}
C {lab_pin.sym} 320 -270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
