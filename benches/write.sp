* Write margin, bitline ramps on one cell at 1.35 V

.param vdd=1.35
.include ../cells/bitcell8t.spice

* supplies, write wordline on, read port idle
Vdd vdd 0 {vdd}
Vwwl wwl 0 {vdd}
Vrwl rwl 0 0
Vrbl rbl 0 {vdd}

xc wwl rwl wbl wblb rbl vdd 0 bitcell8t

* ramp WBL down from a cell holding 1, restore it, then ramp WBLB down from the cell now holding 0
* A slow transient ramp is used rather than a DC sweep, because the starting state is then set by .ic
* and followed physically, so the solver can never settle on the other latch state at the first point.
* At 6.75 mV/ns the cell trips within a millivolt of its static point.
Vunit0 unit0 0 pwl(0 1 5n 1 205n 0 220n 0 230n 1)
Vunit1 unit1 0 pwl(0 1 255n 1 455n 0 470n 0 480n 1)
Ewbl wbl 0 unit0 0 {vdd}
Ewblb wblb 0 unit1 0 {vdd}
.ic v(xc.q)={vdd} v(xc.qb)=0

.control
set num_threads=1
save v(wbl) v(wblb) v(xc.q) v(xc.qb)
tran 0.1n 500n 0 0.2n
wrdata write_ramp.txt v(wbl) v(wblb) v(xc.q) v(xc.qb)
.endc
.end
