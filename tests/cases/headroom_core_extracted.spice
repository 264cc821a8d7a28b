* vref_core's MOS as signoff's extraction writes them: renumbered, fingers apart, drain and source
* either way round, dummies; the unit-to-cascode nets of MP1A to MP1D are not labelled (made
* from the schematic's MOS lines, with the numbers and net names of an extraction's style)
.subckt vref_core VDD VSS VBP VBPC SU VBE3 RCT VREF
X1 VBPC VBPC VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1.8u l=20u pre_layout=0
X3 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X4 SU VBPC net_451_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X7 SU VBPC net_451_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X10 SU VBPC net_382_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X11 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X14 SU VBPC net_382_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X15 net_520_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X18 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X19 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X21 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X24 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X27 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X29 net_382_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X31 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X33 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X36 GC VBPC net_520_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X38 net_451_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X40 n3 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X42 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X43 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X44 VBE3 VBPC n3 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X47 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X48 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X49 VBP GC m2 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=40u l=4u pre_layout=0
X52 GC VBPC net_520_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X54 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X57 m2 SU x VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X59 net_520_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X61 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X64 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X66 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X68 nbu nbu VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2.5u l=2u pre_layout=0
X71 VBPC nbu VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=2u pre_layout=0
X72 net_313_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X73 VBP VBPC n2 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X76 net_451_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X78 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X79 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X81 x SU m2 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X82 VBE3 VBPC n3 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X84 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X86 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X87 net_313_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X90 VBP VBPC n2 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X91 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X94 nbu VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=20u pre_layout=0
X97 net_382_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X99 n3 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
.ends
