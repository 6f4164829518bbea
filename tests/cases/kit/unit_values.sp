Unit rppd and cmim values at the typical corner
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param rw=3u rl=2.625u cs=12.6u

Vres a 0 1
XR1 a 0 0 rppd w={rw} l={rl} b=0 m=1
Vcap c 0 dc 0 ac 1
XC1 c 0 cap_cmim w={cs} l={cs} m=1

.control
set ngbehavior=hsa
op
let r_ohm = -1/i(Vres)
print r_ohm
ac lin 1 100meg 100meg
let c_ff = imag(-i(Vcap))/(2*pi*100e6)*1e15
print c_ff
.endc
.end
