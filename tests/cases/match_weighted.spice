* A forcing pair whose MN1 is drawn as a 2u and a 1u finger, MN2 as one 1u finger
.subckt pair A B S1 S2 VSS
XMN1 A A S1 VSS sg13_hv_nmos w=3u l=1u ng=2 m=1
XMN2 B A S2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
