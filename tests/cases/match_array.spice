* An npn array for the matching check's tests: Q1 and Q2 of two units, Q3 and QS of one
.subckt array e1 e2 VBE3 es VSS
XQ1_1 e1 e1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 e1 e1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_1 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_2 e2 e2 VSS VSS npn13G2 Nx=1 selft=0
XQ3_1 VBE3 VBE3 VSS VSS npn13G2 Nx=1 selft=0
XQS es es VSS VSS npn13G2 Nx=1 selft=0
.ends
