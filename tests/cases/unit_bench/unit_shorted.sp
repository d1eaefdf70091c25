* Shorted unit stand-in
* A zero-volt source across D fights the bench's drain source, so the sweep cannot solve.
.subckt dac6_unit D VBN VCAS VSS
Vshort D VSS 0
Rtop D MID 750k
Rbottom MID VSS 250k
.ends
