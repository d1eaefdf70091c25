* Pair stand-in with a positive offset
* Each side draws 100 uS times its gate to source voltage. Gate B is seen 37 uV
* high, so the drain currents are equal at V(GA) - V(GB) = +37 uV.
.subckt nfet_pair DA DB GA GB S VSS
Vshift GBS GB 37u
Ga DA S GA S 100u
Gb DB S GBS S 100u
.ends
