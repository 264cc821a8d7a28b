* test input: a few lines in the form of signoff's extraction of vref_core
.subckt vref_core VDD VSS VBP VBPC SU VBE3 RCT VREF
X0 net_176_69_15 net_191_30_42 VSS rppd l=38.3u w=2u
X2 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X8 es SU VBPC VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X79 VSS VSS VSS VSS npn13g2 nx=1
X80 e1 e1 VSS VSS npn13g2 nx=1
X81 e2 e2 VSS VSS npn13G2 nx=1 selft=1
X82 VBE3 VBE3 VSS VSS npn13g2
+ nx=1
Cw0 RCT VSS 9.3499e-16
Rfloat47 net_245_30_85 0 1e15
.ends vref_core
