* vref_core's MOS as signoff's extraction writes them: renumbered, fingers apart, drain and source
* either way round, dummies; the unit-to-cascode nets of MP1A to MP1D are not labelled (made
* from the schematic's MOS lines, with the numbers and net names of an extraction's style)
.subckt vref_core VDD VSS VBP VBPC SU VBE3 RCT VREF
X1 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X3 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X4 SU VBPC net_451_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X7 SU VBPC net_451_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X10 SU VBPC net_382_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X11 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X14 SU VBPC net_382_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X15 net_520_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X18 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X19 VBP SU x VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X21 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X24 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X27 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X29 net_382_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X31 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X33 VBE3 VBPC n3 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X36 SU VBPC net_520_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X38 net_451_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X40 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X42 VBPC VBPC VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1.8u l=20u pre_layout=0
X43 n3 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X44 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X47 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X48 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X49 SU VBPC net_520_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X52 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X54 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X57 net_520_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X59 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X61 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X64 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X66 nbu nbu VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2.5u l=2u pre_layout=0
X68 VBPC nbu VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=2u pre_layout=0
X71 net_313_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X72 VBP VBPC n2 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X73 net_451_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X76 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X78 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X79 x SU VBP VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X81 VBE3 VBPC n3 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X82 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X84 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X86 net_313_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X87 VBP VBPC n2 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X90 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X91 nbu VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=20u pre_layout=0
X94 net_382_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X97 n3 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
.ends
