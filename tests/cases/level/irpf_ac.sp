Image-reject polyphase filter driven by the passed and by the rejected sequence through the mixer source

* The test writes level.inc beside this deck: the corner libraries and temperature, the irpf
* with its wiring capacitance as subcircuit irpf, the mixer source as subcircuit source and
* .csparam sense (+1 lead, -1 lag). Each output is loaded by 0.25 pF to ground.
.include level.inc

* LEAD SEQUENCE (phase k at +k quarter turns)
Vlead0 lead_emf0 0 dc 0 ac 1 0
Vlead1 lead_emf1 0 dc 0 ac 1 90
Vlead2 lead_emf2 0 dc 0 ac 1 180
Vlead3 lead_emf3 0 dc 0 ac 1 270
Xlead_source0 lead_emf0 lead_in0 source
Xlead_source1 lead_emf1 lead_in1 source
Xlead_source2 lead_emf2 lead_in2 source
Xlead_source3 lead_emf3 lead_in3 source
Xlead lead_in0 lead_in1 lead_in2 lead_in3 lead_out0 lead_out1 lead_out2 lead_out3 0 irpf
Clead0 lead_out0 0 0.25p
Clead1 lead_out1 0 0.25p
Clead2 lead_out2 0 0.25p
Clead3 lead_out3 0 0.25p

* LAG SEQUENCE (phase k at -k quarter turns)
Vlag0 lag_emf0 0 dc 0 ac 1 0
Vlag1 lag_emf1 0 dc 0 ac 1 -90
Vlag2 lag_emf2 0 dc 0 ac 1 -180
Vlag3 lag_emf3 0 dc 0 ac 1 -270
Xlag_source0 lag_emf0 lag_in0 source
Xlag_source1 lag_emf1 lag_in1 source
Xlag_source2 lag_emf2 lag_in2 source
Xlag_source3 lag_emf3 lag_in3 source
Xlag lag_in0 lag_in1 lag_in2 lag_in3 lag_out0 lag_out1 lag_out2 lag_out3 0 irpf
Clag0 lag_out0 0 0.25p
Clag1 lag_out1 0 0.25p
Clag2 lag_out2 0 0.25p
Clag3 lag_out3 0 0.25p

.ac lin 1 44meg 44meg

.control
set units=radians
run

* SEQUENCE COMPONENTS
* A component is the mean over k of V(k) e^(-jk pi/2) for lead and V(k) e^(+jk pi/2) for lag,
* the amplitude of phase 0. The sources have unit amplitude.
let lead_in = (v(lead_in0) - j(v(lead_in1)) - v(lead_in2) + j(v(lead_in3))) / 4
let lead_out = (v(lead_out0) - j(v(lead_out1)) - v(lead_out2) + j(v(lead_out3))) / 4
let lag_in = (v(lag_in0) + j(v(lag_in1)) - v(lag_in2) - j(v(lag_in3))) / 4
let lag_out = (v(lag_out0) + j(v(lag_out1)) - v(lag_out2) - j(v(lag_out3))) / 4

if sense > 0
  let passed = lead_out
  let passed_nodes = lead_out / lead_in
  let passed_i = v(lead_out0) - v(lead_out2)
  let rejected = lag_out
  let rejected_i = v(lag_out0) - v(lag_out2)
else
  let passed = lag_out
  let passed_nodes = lag_out / lag_in
  let passed_i = v(lag_out0) - v(lag_out2)
  let rejected = lead_out
  let rejected_i = v(lead_out0) - v(lead_out2)
end

let passed_db = db(passed)
let passed_deg = 180 / pi * ph(passed)
let nodes_db = db(passed_nodes)
let rejected_db = db(rejected)
let irr_db = db(passed_i) - db(rejected_i)
print passed_db passed_deg nodes_db rejected_db irr_db
.endc

.end
