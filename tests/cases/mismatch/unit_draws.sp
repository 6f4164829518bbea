Mismatch draws of identical rppd and cmim units
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
* rndseed in the start-up file does not fix this ngspice's draws, the netlist option does
.option seed=7

Vres a 0 1
Vcap c 0 dc 0 ac 1
* UNITS

.control
op
* RESISTANCES
ac lin 1 100meg 100meg
* CAPACITANCES
.endc
.end
