rhigh values at one resistor corner and temperature
.lib cornerRES.lib res_typ
.option temp=27
.param rw=1u rl=7.805u rlong=17.805u
.include rhigh_cell.spice

Vres a 0 1
XR1 a 0 0 rhigh w={rw} l={rl} b=0 m=1
Vlong b 0 1
XR2 b 0 0 rhigh w={rw} l={rlong} b=0 m=1
Vcell n 0 1
Xcell n 0 0 rhigh_cell
Vcap c 0 dc 0 ac 1
XR3 c c 0 rhigh w={rw} l={rl} b=0 m=1

.control
op
let r_ohm = -1/i(Vres)
let long_ohm = -1/i(Vlong)
let cell_ohm = -1/i(Vcell)
print r_ohm long_ohm cell_ohm
ac lin 1 1meg 1meg
let c_ff = imag(-i(Vcap))/(2*pi*1e6)*1e15
print c_ff
.endc
.end
