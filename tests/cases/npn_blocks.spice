* test input: two blocks in the form of the netlist that signoff simulates
* mon: two npn with the collector off the base (a comparator pair), three diode-connected
.subckt mon VDD VSS DIV OUT
XQA1 qa DIV ee VSS npn13G2 Nx=1 selft=0
XQB1 OUT DIV eb VSS npn13G2 Nx=1 selft=0
XQD1 d d VSS VSS npn13G2 Nx=1 selft=0
XQD2 d d VSS VSS
+ npn13G2 Nx=1 selft=0
XQD3 vss VSS VSS VSS NPN13G2 Nx=1 selft=0
XR1 eb ee VSS rppd w=0.5u l=100u m=1 b=0
XM1 qa qa VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
* pairs: one unit joined at its parent, one apart; an npn whose base is on its emitter
.subckt unit C B
X1 C B VSS VSS npn13g2 nx=1 selft=0
.ends
.subckt pairs IN VSS
xd IN IN unit
xo out IN unit
X9 n1 n2 n2 VSS npn13g2 nx=1 selft=0
.ends pairs
