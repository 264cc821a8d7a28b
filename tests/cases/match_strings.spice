* Three resistor strings for the matching check's tests, R_PTAT and R_OUT of two units in series
.subckt strings x e2 RCT VREF VSS
XRP1 x rp1 VSS rppd w=2u l=10u m=1 b=0
XRP2 rp1 e2 VSS rppd w=2u l=10u m=1 b=0
XRC1 RCT VSS VSS rppd w=2u l=10u m=1 b=0
XRO1 VREF ro1 VSS rppd w=2u l=10u m=1 b=0
XRO2 ro1 VSS VSS rppd w=2u l=10u m=1 b=0
.ends
