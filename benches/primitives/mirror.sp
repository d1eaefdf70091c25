1:4 nfet mirror bench

Vdd vdd 0 {vdd}
Iin vdd in 2u
Ehold hold 0 in 0 1
Vout hold out 0
xdut in out 0 nfet_mirror4

.op

.control
set num_threads=1
run
let error_pct = (i(vout) / 8e-6 - 1) * 100
print error_pct
print v(in)
.endc

.end
