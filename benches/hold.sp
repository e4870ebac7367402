* Hold noise margin, butterfly of one cell at 1.35 V

.param vdd=1.35
.include ../cells/bitcell8t.spice

* supplies and idle ports
Vdd vdd 0 {vdd}
Vwwl wwl 0 0
Vrwl rwl 0 0
Vwbl wbl 0 {vdd}
Vwblb wblb 0 {vdd}
Vrbl rbl 0 {vdd}

xc wwl rwl wbl wblb rbl vdd 0 bitcell8t

* force one storage node through its own resistor; the other resistor is opened
* The sweep runs on a unit source scaled by vdd, so one deck serves every supply.
Vsweep sweep 0 0
Efq fq 0 sweep 0 {vdd}
Efqb fqb 0 sweep 0 {vdd}
Rfq fq xc.q 1m
Rfqb fqb xc.qb 1e12

.control
set num_threads=1
save v(fq) v(fqb) v(xc.q) v(xc.qb)
dc Vsweep 0 1 0.002
wrdata hold_qb_vs_q.txt v(fq) v(xc.qb)
alter Rfq 1e12
alter Rfqb 1m
dc Vsweep 0 1 0.002
wrdata hold_q_vs_qb.txt v(fqb) v(xc.q)
.endc
.end
