* made-up extraction with a capacitor value that is no number
.subckt cell D VSS
Rw0 D VSS__t0 2
Cw0 D VSS__t0 one_fF
.ends cell
