* Array stand-in with group 0 open
* Group 0 sinks nothing, so its error is -100 percent, and the other groups
* share the 25 uA that the servo holds.
.subckt nfet_array5 D0 D1 D2 D3 D4 G VSS
R0 D0 VSS 1e15
G1 D1 VSS G VSS 20u
G2 D2 VSS G VSS 40u
G3 D3 VSS G VSS 80u
G4 D4 VSS G VSS 100u
.ends
