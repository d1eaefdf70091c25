* made-up extraction of one nfet with its ground in three pieces
.subckt cell D G VSS
X0 D__a G VSS__t0 VSS__t1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 D D__a 12.5
Rw1 VSS VSS__t0 3.0
Rw2 VSS__t0 VSS__t1 4.0
Rw3 VSS__t1 VSSX__t0 7.0
Cw0 D__a VSS__t0 1e-15
Cw1 G VSS__t1 2e-15
Cw2 VSS__t0 VSS__t1 5e-16
Rfloat0 net_1 0 1e15
.ends cell
