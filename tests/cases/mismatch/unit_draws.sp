Mismatch draws of identical rppd and cmim units
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch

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
