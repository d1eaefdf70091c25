* Falling unit stand-in
* The drain current is 5 uS * V(VCAS) + V(D) / 500 kOhm - 4 uS * V(D), so it falls with D,
* and MID sits at a fifth of D.
.subckt dac6_unit D VBN VCAS VSS
Rtop D MID 400k
Rbottom MID VSS 100k
Gsource D VSS VCAS VSS 5u
Gslope D VSS D VSS -4u
.ends
