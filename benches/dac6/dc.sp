dac6 dc transfer bench

* Feed the block. IREF is 1 uA for each of the 16 reference units
* (REFERENCE_UNITS in kiepair/blocks/dac6.py), ICAS is 4 uA, and each output
* has the load of the specification, 10 kOhm to a fixed 1.8 V and 1 pF.
Vdd vdd 0 {vdd}
Vload load 0 {1.8 + 0}
Iref vdd iref 16u
Icas vdd icas 4u
Vsensep load loadp 0
Vsensen load loadn 0
Rp loadp ioutp 10k
Rn loadn ioutn 10k
Cp ioutp 0 1p
Cn ioutn 0 1p

* decode the code source into D0 to D5
Vcode code 0 0
B0 d0 0 V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
B1 d1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
B2 d2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
B3 d3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
B4 d4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
B5 d5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

xdut d0 d1 d2 d3 d4 d5 ioutp ioutn iref icas vdd 0 dac6

* Under signoff's compatibility mode the Newton step from the previous code
* fails at nearly every code, and no tolerance, gmin, itl2 or sweep step that
* leaves the figures alone avoided it. Every point then ends in gmin
* stepping, which closes with a full Newton solve at the normal gmin.
* noopiter skips the cold Newton of 100 iterations that failed in between.
.options noopiter
.dc Vcode 0 63 1

* write code, IOUTP and IOUTN currents for kiepair.measure.linearity
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata dc_codes.txt i(vsensep) i(vsensen)
.endc

.end
