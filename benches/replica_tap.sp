* Replica tap delay
.param mode=1

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* controls through kit gates, sources inverted
VPRE pre_in 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
VRWL rwl_in 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
VMODE mode_in 0 {mode*vdd}
XDPRE pre_in VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_2
XDRWL rwl_in VSS VSS VDD VDD RWL_REP sky130_fd_sc_hd__inv_2
XDMODE mode_in VSS VSS VDD VDD MODE sky130_fd_sc_hd__buf_1

* wires along the array, as the top level estimates them
CRWL RWL_REP VSS 10.3f
CPRE PRE_B VSS 10.3f
CSAE_REQ SAE_REQ VSS 10.3f

XDUT RWL_REP PRE_B MODE SAE_REQ VDD VSS replica

* ctrl's SAE gate as the load, its RD input held high
XLOAD SAE_REQ VDD VSS VSS VDD VDD saen sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
save RWL_REP SAE_REQ vdd
tran 2p 6n
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10

* SAE_REQ must be low before the wordline rises
let idle = -1
meas tran idle find v(SAE_REQ) at=1.5n
if idle > low
  echo "replica_tap: SAE_REQ is not low before RWL_REP rises"
  quit 1
end

* tap delay, wordline to SAE_REQ
let t_rwl = -1
let t_req = -1
meas tran t_rwl when v(RWL_REP)=$&half rise=1
meas tran t_req when v(SAE_REQ)=$&half rise=1
if t_rwl < 0 | t_req < 0
  echo "replica_tap: a timing measurement failed"
  quit 1
end
let tap_ps = (t_req - t_rwl)*1e12
echo "tap_ps = $&tap_ps"
.endc
.end
