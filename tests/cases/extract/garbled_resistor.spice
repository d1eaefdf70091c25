* made-up extraction with a resistor that lost its value
.subckt cell D VSS
Rw0 D VSS__t0
.ends cell
