* Shorted array stand-in
* A zero-volt source from N0 to N1 closes a loop with the bench's hold
* sources, so the sweep cannot solve.
.subckt dac6_array N0 N1 N2 N3 N4 N5 IREF ICAS VSS
xbias IREF ICAS VSS dac6_bias_standin
G0 N0 VSS IREF VSS 2.5u
G2 N2 VSS IREF VSS 10u
G3 N3 VSS IREF VSS 20u
G4 N4 VSS IREF VSS 40u
G5 N5 VSS IREF VSS 80u
Vshort N0 N1 0
.ends
