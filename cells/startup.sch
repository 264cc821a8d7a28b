v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 90 0 0 {name=p4 lab=SU}
C {opin.sym} -400 120 0 0 {name=p5 lab=OK}
T {startup: injects into SU while the core carries no current; OK = core running (VDD level)} -400 -120 0 0 0.4 0.4 {}
T {Typed out by cells/gen_core_cells.py from its device list: edit there.} -400 -70 0 0 0.25 0.25 {}
T {Detector: a unit copy of the core current against a weak pull-down; DET high = core running} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {quarter-unit copy: about 0.5 uA} -30 45 0 0 0.15 0.15 {}
T {once the core runs (small, to} -30 61 0 0 0.15 0.15 {}
T {keep VBP's load light)} -30 77 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MPD
l=200u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=DET}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {weak pull-down, gate at VBP: strong} 230 45 0 0 0.15 0.15 {}
T {with the core off (VBP near VDD),} 230 61 0 0 0.15 0.15 {}
T {about 0.1 uA with it running} 230 77 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CD
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=DET}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {DET hold-down, about 0.2 pF:} 490 45 0 0 0.15 0.15 {}
T {keeps DET (and OK) low against} 490 61 0 0 0.15 0.15 {}
T {the coupling of a fast VDD ramp} 490 77 0 0 0.15 0.15 {}
T {Injector: PMOS on while DET is low, pushes current into SU (the forcing-pair gate node)} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MI
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l12 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 410 0 1 {name=l13 sig_type=std_logic lab=SU}
C {lab_pin.sym} 20 380 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {injector: some uA at DET = 0,} -30 425 0 0 0.15 0.15 {}
T {off once DET is within |Vth| of VDD} -30 441 0 0 0.15 0.15 {}
T {OK: two inverters from DET (long channels to limit crowbar current while DET moves)} 0 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 760 0 0 {name=MPI1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 760 0 0 {name=l16 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 790 0 1 {name=l17 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 20 760 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {inverter 1} -30 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 760 0 0 {name=MNI1
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 730 0 1 {name=l19 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 240 760 0 0 {name=l20 sig_type=std_logic lab=DET}
C {lab_pin.sym} 280 790 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 760 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {inverter 1} 230 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 760 0 0 {name=MPI2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 730 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 760 0 0 {name=l24 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 540 790 0 1 {name=l25 sig_type=std_logic lab=OK}
C {lab_pin.sym} 540 760 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {inverter 2 (drives ls_down)} 490 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 760 0 0 {name=MNI2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 730 0 1 {name=l27 sig_type=std_logic lab=OK}
C {lab_pin.sym} 760 760 0 0 {name=l28 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 800 790 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 760 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {inverter 2} 750 805 0 0 0.15 0.15 {}
T {Wire load} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=CW_DET model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l31 sig_type=std_logic lab=DET}
C {lab_pin.sym} 0 1170 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {wire load DET} -30 1185 0 0 0.15 0.15 {}
