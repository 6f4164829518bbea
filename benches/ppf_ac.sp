* Polyphase cell: passed and rejected sequence gain at one frequency

* The cell comes from ppf_cell.inc beside this deck, which tests/test_ppf_ac.py writes into each
* run folder. To run it outside the tests, write it with these lines and run "ngspice -b ppf_ac.sp" there:
*   .include /path/to/build/spice/irpf.spice     (or build/extracted/irpf.spice)
*   .subckt ppf in0 in1 in2 in3 out0 out1 out2 out3 vss
*   Xcell in0 in1 in2 in3 out0 out1 out2 out3 vss irpf
*   .ends ppf
*   .param freq=44meg
*   .csparam sense=-1                             (+1 for a lead cell such as qgen)
*   .options klu                                  (extracted netlists only)
*
* Each input is driven by an ideal source and each output is loaded by 0.25 pF to vss,
* which stands for the input of the following on-chip baseband stage. No resistive load.

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ppf_cell.inc

* LEAD SEQUENCE (phase k at +k quarter turns)
Vlead0 lead_in0 0 dc 0 ac 1 0
Vlead1 lead_in1 0 dc 0 ac 1 90
Vlead2 lead_in2 0 dc 0 ac 1 180
Vlead3 lead_in3 0 dc 0 ac 1 270
Xlead lead_in0 lead_in1 lead_in2 lead_in3 lead_out0 lead_out1 lead_out2 lead_out3 0 ppf
Clead0 lead_out0 0 0.25p
Clead1 lead_out1 0 0.25p
Clead2 lead_out2 0 0.25p
Clead3 lead_out3 0 0.25p

* LAG SEQUENCE (phase k at -k quarter turns)
Vlag0 lag_in0 0 dc 0 ac 1 0
Vlag1 lag_in1 0 dc 0 ac 1 -90
Vlag2 lag_in2 0 dc 0 ac 1 -180
Vlag3 lag_in3 0 dc 0 ac 1 -270
Xlag lag_in0 lag_in1 lag_in2 lag_in3 lag_out0 lag_out1 lag_out2 lag_out3 0 ppf
Clag0 lag_out0 0 0.25p
Clag1 lag_out1 0 0.25p
Clag2 lag_out2 0 0.25p
Clag3 lag_out3 0 0.25p

.ac lin 1 {freq} {freq}

.control
set units=radians
run

* SEQUENCE COMPONENTS
* A component is the mean over k of V(k) e^(-jk pi/2) for lead and V(k) e^(+jk pi/2) for lag,
* which is the amplitude of phase 0.
let lead_in = (v(lead_in0) - j(v(lead_in1)) - v(lead_in2) + j(v(lead_in3))) / 4
let lead_out = (v(lead_out0) - j(v(lead_out1)) - v(lead_out2) + j(v(lead_out3))) / 4
let lag_in = (v(lag_in0) + j(v(lag_in1)) - v(lag_in2) - j(v(lag_in3))) / 4
let lag_out = (v(lag_out0) + j(v(lag_out1)) - v(lag_out2) - j(v(lag_out3))) / 4

* GAIN OF EACH SEQUENCE ONTO ITSELF
let lead = lead_out / lead_in
let lag = lag_out / lag_in
if sense > 0
  let passed = lead
  let rejected = lag
else
  let passed = lag
  let rejected = lead
end

let passed_db = db(passed)
let passed_deg = 180 / pi * ph(passed)
let rejected_db = db(rejected)
let rejected_deg = 180 / pi * ph(rejected)
let rejection_db = rejected_db - passed_db
print passed_db passed_deg rejected_db rejected_deg rejection_db
.endc

.end
