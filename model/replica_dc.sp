* Replica bitline current and capacitance for the model

.param mode=1

* read current: both replica cells on, the bitline held at the supply
VDD vdd 0 {vdd}
Vmode mode 0 {vdd*mode}
XREPI vdd vdd mode sae_req_i vdd 0 replica
Vhold xrepi.rblr 0 {vdd}

* detector trip: the bitline swept from the supply down, with the wordline off
XREPT 0 vdd mode sae_req_t vdd 0 replica
Vsweep xrept.rblr 0 0

* capacitance: wordline and precharge off, keepers hold the bitline high
XREPC 0 vdd mode sae_req_c vdd 0 replica
Vprobe probe xrepc.rblr 0
Iprobe 0 probe dc 0 ac 1

.save v(probe) i(vhold) v(xrept.rblr) v(xrept.det)
.dc Vsweep 0 {vdd} 10m

.meas dc i_hold find i(vhold) at={vdd/2}
.meas dc v_trip find v(xrept.rblr) when v(xrept.det)={vdd/2}

* impedance at 1 GHz, after the sweep
.control
run
ac lin 3 0.5g 1.5g
let z_real = real(v(probe)[1])
let z_imag = imag(v(probe)[1])
print z_real z_imag
.endc
.end
