* made-up extraction whose ground is one node
.subckt cell D G VSS
X0 D G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 D VSS 1e-15
.ends cell
