* Unit stand-in without MID
* The current is sound, but there is no MID net for the bench to probe.
.subckt dac6_unit D VBN VCAS VSS
Rload D VSS 1Meg
.ends
