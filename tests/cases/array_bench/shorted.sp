* Shorted array stand-in
* A zero-volt source from D0 to D1 closes a loop with the bench's hold
* sources, so the operating point cannot solve.
.subckt nfet_array5 D0 D1 D2 D3 D4 G VSS
G0 D0 VSS G VSS 10u
Vshort D0 D1 0
G2 D2 VSS G VSS 40u
G3 D3 VSS G VSS 80u
G4 D4 VSS G VSS 100u
.ends
