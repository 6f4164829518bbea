Image-reject polyphase filter with the kit's mismatch draws: image rejection at the I output

* The test writes level.inc beside this deck, as for irpf_ac.sp, with the mismatch sections
* of the corner libraries and .option seed, which fixes the draws of this run. One instance
* is driven by the lag sequence and then, altered, by the lead sequence, so both see the
* same draws.
.include level.inc

* LAG SEQUENCE (phase k at -k quarter turns)
Vemf0 emf0 0 dc 0 ac 1 0
Vemf1 emf1 0 dc 0 ac 1 -90
Vemf2 emf2 0 dc 0 ac 1 180
Vemf3 emf3 0 dc 0 ac 1 -270
Xsource0 emf0 in0 source
Xsource1 emf1 in1 source
Xsource2 emf2 in2 source
Xsource3 emf3 in3 source
Xirpf in0 in1 in2 in3 out0 out1 out2 out3 0 irpf
Cload0 out0 0 0.25p
Cload1 out1 0 0.25p
Cload2 out2 0 0.25p
Cload3 out3 0 0.25p

.control
ac lin 1 44meg 44meg
let lag_i = v(out0) - v(out2)

* LEAD SEQUENCE (phase k at +k quarter turns)
alter Vemf1 acphase = 90
alter Vemf3 acphase = 270
ac lin 1 44meg 44meg
let lead_i = v(out0) - v(out2)

if sense > 0
  let irr_db = db(lead_i) - db(ac1.lag_i)
else
  let irr_db = db(ac1.lag_i) - db(lead_i)
end
print irr_db
.endc

.end
