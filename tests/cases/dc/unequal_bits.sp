* dac6 stand-in with unequal bit weights
* IREF lands in 25 kOhm and ICAS in 200 kOhm, so with 16 uA of IREF a unit is
* 2.5 uS * 0.4 V = 1 uA. Bit k sinks 2^k units times (1 + e_k), with e_k of
* +10, -5, +4, -3, +2 and -1 percent, into IOUTP while D_k is at VDD and into
* IOUTN while it is at VSS. IOUTP sinks 0.5 nA more at every code.
.subckt dac6 D0 D1 D2 D3 D4 D5 IOUTP IOUTN IREF ICAS VDD VSS
Rref IREF VSS 25k
Rcas ICAS VSS 200k
Bp IOUTP VSS I = 2.5u * v(IREF, VSS) * (1.10 * v(D0, VSS) + 1.90 * v(D1, VSS) + 4.16 * v(D2, VSS)
+ + 7.76 * v(D3, VSS) + 16.32 * v(D4, VSS) + 31.68 * v(D5, VSS)) / v(VDD, VSS)
Bn IOUTN VSS I = 2.5u * v(IREF, VSS) * (62.92 - (1.10 * v(D0, VSS) + 1.90 * v(D1, VSS) + 4.16 * v(D2, VSS)
+ + 7.76 * v(D3, VSS) + 16.32 * v(D4, VSS) + 31.68 * v(D5, VSS)) / v(VDD, VSS))
Ileak IOUTP VSS 0.5n
.ends
