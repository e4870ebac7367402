* Replica bitline current and capacitance for the model

.param mode=1

* read current: both replica cells on against their keepers, the bitline swept with the trip's sweep
VDD vdd 0 {vdd}
Vmode mode 0 {vdd*mode}
XREPI vdd vdd mode sae_req_i vdd 0 replica
Ehold xrepi.rblr 0 xrept.rblr 0 1

* detector trip: the bitline swept from the supply down, with the wordline off
XREPT 0 vdd mode sae_req_t vdd 0 replica
Vsweep xrept.rblr 0 0

* capacitance: wordline and precharge off, keepers hold the bitline high
XREPC 0 vdd mode sae_req_c vdd 0 replica
Vprobe probe xrepc.rblr 0
Iprobe 0 probe dc 0 ac 1

.save v(probe) i(ehold) v(xrept.rblr) v(xrept.det)
.dc Vsweep 0 {vdd} 10m

* detector trip, then the cells' net current over the swing from the supply down to it, then impedance at 1 GHz
.control
run
let top = v(xrept.rblr)[length(v(xrept.rblr)) - 1]
let half = top / 2
meas dc v_trip find v(xrept.rblr) when v(xrept.det)=$&half
meas dc i_hold avg i(ehold) from=$&v_trip to=$&top
ac lin 3 0.5g 1.5g
let z_real = real(v(probe)[1])
let z_imag = imag(v(probe)[1])
print z_real z_imag
.endc
.end
