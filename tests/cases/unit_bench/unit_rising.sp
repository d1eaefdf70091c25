* Rising unit stand-in
* The drain current is 2.5 uS * V(VBN) + V(D) / 1 MOhm, so it rises with D,
* and MID sits at a quarter of D.
.subckt dac6_unit D VBN VCAS VSS
Rtop D MID 750k
Rbottom MID VSS 250k
Gsource D VSS VBN VSS 2.5u
.ends
