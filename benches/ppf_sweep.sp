* Polyphase cell: passed and rejected sequence gain over a linear sweep

* The cell and the sweep come from ppf_cell.inc beside this deck, which sonnet_quad.sweep writes
* into each run folder. To run it outside the tests, write it with these lines and run "ngspice -b ppf_sweep.sp":
*   .include /path/to/build/spice/irpf.spice     (or build/extracted/irpf.spice)
*   .subckt ppf in0 in1 in2 in3 out0 out1 out2 out3 vss
*   Xcell in0 in1 in2 in3 out0 out1 out2 out3 vss irpf
*   .ends ppf
*   .param source_ohm=550 fstart=30meg fstop=60meg points=1201
*   .csparam sense=-1                             (+1 for a lead cell such as qgen)
*   .options klu                                  (extracted netlists only)
*
* Each input is driven through source_ohm and each output is loaded by 0.25 pF to vss.
* The gains are taken from the source voltages, not from the cell pins.
* The table goes to ppf_sweep.dat as frequency, passed_db and rejected_db.

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ppf_cell.inc

* ngspice warns about a resistor of zero ohm and sets it to 1 pohm, so 0 is taken as 1 uohm here.
.param series={max(source_ohm, 1u)}

* LEAD SEQUENCE (phase k at +k quarter turns)
Vlead0 lead_src0 0 dc 0 ac 1 0
Vlead1 lead_src1 0 dc 0 ac 1 90
Vlead2 lead_src2 0 dc 0 ac 1 180
Vlead3 lead_src3 0 dc 0 ac 1 270
Rlead0 lead_src0 lead_in0 {series}
Rlead1 lead_src1 lead_in1 {series}
Rlead2 lead_src2 lead_in2 {series}
Rlead3 lead_src3 lead_in3 {series}
Xlead lead_in0 lead_in1 lead_in2 lead_in3 lead_out0 lead_out1 lead_out2 lead_out3 0 ppf
Clead0 lead_out0 0 0.25p
Clead1 lead_out1 0 0.25p
Clead2 lead_out2 0 0.25p
Clead3 lead_out3 0 0.25p

* LAG SEQUENCE (phase k at -k quarter turns)
Vlag0 lag_src0 0 dc 0 ac 1 0
Vlag1 lag_src1 0 dc 0 ac 1 -90
Vlag2 lag_src2 0 dc 0 ac 1 -180
Vlag3 lag_src3 0 dc 0 ac 1 -270
Rlag0 lag_src0 lag_in0 {series}
Rlag1 lag_src1 lag_in1 {series}
Rlag2 lag_src2 lag_in2 {series}
Rlag3 lag_src3 lag_in3 {series}
Xlag lag_in0 lag_in1 lag_in2 lag_in3 lag_out0 lag_out1 lag_out2 lag_out3 0 ppf
Clag0 lag_out0 0 0.25p
Clag1 lag_out1 0 0.25p
Clag2 lag_out2 0 0.25p
Clag3 lag_out3 0 0.25p

.ac lin {points} {fstart} {fstop}

.control
set units=radians
run

* SEQUENCE COMPONENTS
let lead_src = (v(lead_src0) - j(v(lead_src1)) - v(lead_src2) + j(v(lead_src3))) / 4
let lead_out = (v(lead_out0) - j(v(lead_out1)) - v(lead_out2) + j(v(lead_out3))) / 4
let lag_src = (v(lag_src0) + j(v(lag_src1)) - v(lag_src2) - j(v(lag_src3))) / 4
let lag_out = (v(lag_out0) + j(v(lag_out1)) - v(lag_out2) - j(v(lag_out3))) / 4

* GAIN OF EACH SEQUENCE ONTO ITSELF
if sense > 0
  let passed_db = db(lead_out / lead_src)
  let rejected_db = db(lag_out / lag_src)
else
  let passed_db = db(lag_out / lag_src)
  let rejected_db = db(lead_out / lead_src)
end

* TABLE
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ppf_sweep.dat passed_db rejected_db
.endc

.end
