* vref_core's MOS as signoff's extraction writes them: renumbered, fingers apart, drain and source
* either way round, dummies; the unit-to-cascode nets of MP1A to MP1D are not labelled (made
* from the schematic's MOS lines, with the numbers and net names of an extraction's style)
.subckt vref_core VDD VSS VBP VBPC SU VBE3 RCT VREF
X1 net_451_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X4 VBP SU x VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X6 SU VBPC net_382_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X8 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X10 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X11 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X12 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X15 net_520_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X16 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X17 SU VBPC net_520_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X20 VBPC VBPC VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1.85u l=20u pre_layout=0
X22 SU VBPC net_382_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X25 net_382_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X27 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X29 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X32 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X34 n3 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X36 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X39 VBE3 VBPC n3 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X40 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X41 SU VBPC net_520_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X44 VBP SU x VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X46 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X47 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X49 x SU VBP VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X50 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X52 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X54 net_520_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X55 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X58 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X59 n2 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X62 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X65 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X67 SU VBPC net_451_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X69 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X72 x SU VBP VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X74 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X77 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X79 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X82 SU VBPC net_451_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X84 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X85 nbu nbu VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=2u pre_layout=0
X86 VBPC nbu VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=2u pre_layout=0
X88 net_313_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X90 VBP VBPC n2 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X93 net_451_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X96 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X97 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X98 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X101 VBE3 VBPC n3 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X104 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X106 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X109 net_313_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X112 VBP VBPC n2 VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=2u pre_layout=0
X115 SU SU e1 VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=30u l=30u pre_layout=0
X117 nbu VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=20u pre_layout=0
X119 net_382_8_095 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
X122 n3 VBP VDD VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=20u pre_layout=0
.ends
