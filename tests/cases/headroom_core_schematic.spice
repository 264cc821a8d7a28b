* vref_core's MOS as xschem netlists them (MOS lines of the core's schematic: the 16:128 pair,
* mirror units and cascodes as 2u halves, the unit-copy cascode bias)
.subckt vref_core VDD VSS VBP VBPC SU VBE3 RCT VREF
XMP2_1 n2 VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP2_2 n2 VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMC2_1 VBP VBPC n2 VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMC2_2 VBP VBPC n2 VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMP1A_1 n1a VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP1A_2 n1a VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMC1A_1 SU VBPC n1a VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMC1A_2 SU VBPC n1a VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMP1B_1 n1b VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP1B_2 n1b VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMC1B_1 SU VBPC n1b VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMC1B_2 SU VBPC n1b VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMP1C_1 n1c VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP1C_2 n1c VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMC1C_1 SU VBPC n1c VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMC1C_2 SU VBPC n1c VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMP1D_1 n1d VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP1D_2 n1d VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMC1D_1 SU VBPC n1d VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMC1D_2 SU VBPC n1d VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMP3_1 n3 VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMP3_2 n3 VBP VDD VDD sg13_hv_pmos w=2u l=20u ng=1 m=1
XMC3_1 VBE3 VBPC n3 VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMC3_2 VBE3 VBPC n3 VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMPB VBPC VBPC VDD VDD sg13_hv_pmos w=1.85u l=20u ng=1 m=1
XMPU nbu VBP VDD VDD sg13_hv_pmos w=4u l=20u ng=1 m=1
XMNU nbu nbu VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XMNK VBPC nbu VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XMN1 SU SU e1 VSS sg13_hv_nmos w=480u l=30u ng=16 m=1
XMN2 VBP SU x VSS sg13_hv_nmos w=120u l=30u ng=4 m=1
.ends
