* vref_core's MOS as signoff's extraction writes them: renumbered, fingers apart, drain and source
* either way round; the unit-to-cascode nets of MP1A and MP1B are not labelled
.subckt vref_core VDD VSS VBP VBPC SU VBE3 RCT VREF
X1 VDD VDD VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0.25015n ps=1.07805m w=4u l=20u pre_layout=0
X2 SU VBPC net_313_8_095 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X8 es SU VBPC VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X10 n3 VBP VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=20u pre_layout=0
X11 SU VBPC net_382_8_095 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X12 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X15 x SU VBP VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X20 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X25 VDD VDD VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=40u pre_layout=0
X27 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X28 VDD VDD VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=20u pre_layout=0
X30 VBPC VBPC VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=40u pre_layout=0
X32 VSS VSS VSS VSS sg13_hv_nmos ad=10.2p pd=60.68u as=2.70835n ps=7.36525m w=30u l=30u pre_layout=0
X33 VDD VDD VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=40u pre_layout=0
X35 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X38 x SU VBP VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X40 x SU VBP VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X43 net_382_8_095 VBP VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=20u pre_layout=0
X45 net_313_8_095 VBP VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=20u pre_layout=0
X46 VDD VDD VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=2u pre_layout=0
X47 VBP VBPC n2 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X50 VSS VSS VSS VSS sg13_hv_nmos ad=10.2p pd=60.68u as=0 ps=0 w=30u l=30u pre_layout=0
X52 VBE3 VBPC n3 VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X60 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X63 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X66 x SU VBP VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X69 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X73 n2 VBP VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=20u pre_layout=0
X75 e1 SU SU VSS sg13_hv_nmos ad=10.2p pd=60.68u as=10.2p ps=60.68u w=30u l=30u pre_layout=0
X77 VDD VDD VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=2u pre_layout=0
.ends vref_core
