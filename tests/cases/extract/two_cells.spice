* made-up netlist with two subcircuits
.subckt one A VSS
Rw0 A VSS__t0 1
.ends one
.subckt two A VSS
Rw0 A VSS__t0 1
.ends two
