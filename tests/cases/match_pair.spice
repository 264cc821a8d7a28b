* A forcing pair for the matching check's tests: MN1 of two 2u/1u fingers, MN2 of one
.subckt pair A B S1 S2 VSS
XMN1 A A S1 VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XMN2 B A S2 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
