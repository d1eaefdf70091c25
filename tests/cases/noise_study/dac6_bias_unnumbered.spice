* dac6 bias slice whose reference units carry letters in place of numbers

.subckt dac6_bias IREF ICAS VSS
XMSA MIDA IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1
XMCA IREF ICAS MIDA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1
XMB ICAS ICAS VSS VSS sky130_fd_pr__nfet_01v8 L=1.75 W=0.42 nf=1
.ends dac6_bias
