* A mirror for the matching check's tests: MP1A, MP2 and MP3 each drawn as two 2u/1u halves
.subckt halves VDD VBP n1a n2 n3
XMP1A_1 n1a VBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMP1A_2 n1a VBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMP2_1 n2 VBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMP2_2 n2 VBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMP3_1 n3 VBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMP3_2 n3 VBP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
