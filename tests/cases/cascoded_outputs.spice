* an output stack with cascodes over a pair of m=2 units, beside a follower and its sink
.subckt top VCC VCCO VSS OUTP OUTN
xstage VCC VCCO VSS OUTP OUTN stage
.ends top
.subckt stage VCC VCCO VSS OUTP OUTN
xqca OUTN VCAS CN VSS npn13G2 Nx=4
xqcb OUTP VCAS CP VSS npn13G2 Nx=4
xqpa CN FP TAIL VSS npn13G2 Nx=4 m=2
xqpb CP FN TAIL VSS npn13G2 Nx=4 m=2
xqf VCC BP FP VSS npn13G2 Nx=10
xqs FP VBN E VSS npn13G2
xrtp OUTP VBTH VSS rppd w=10u l=1.655u b=0
xrtn OUTN VBTH VSS rppd w=10u l=1.655u b=0
xrh VCCO VBTH VSS rppd w=10u l=0.5u b=0
.ends stage
