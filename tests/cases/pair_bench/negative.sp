* Pair stand-in with a negative offset
* Each side draws 100 uS times its gate to source voltage. Gate A is seen 62 uV
* high, so the drain currents are equal at V(GA) - V(GB) = -62 uV.
.subckt nfet_pair DA DB GA GB S VSS
Vshift GAS GA 62u
Ga DA S GAS S 100u
Gb DB S GB S 100u
.ends
