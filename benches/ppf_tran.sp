* Polyphase cell: cost of a transient with four 44 MHz phases

* The cell comes from ppf_cell.inc beside this deck, which sonnet_quad/timing.py writes into each
* run folder. To run it outside the tests, write it with these lines and run "ngspice -b ppf_tran.sp" there:
*   .include /path/to/build/extracted/irpf.spice     (or build/spice/irpf.spice)
*   .subckt ppf in0 in1 in2 in3 out0 out1 out2 out3 vss
*   Xcell in0 in1 in2 in3 out0 out1 out2 out3 vss irpf
*   .ends ppf
*   .param sense=-1                                   (+1 for a lead cell such as qgen)
*   .csparam stop=300n
*   .csparam waves=0                                  (1 writes the outputs to ppf_tran.dat)
*   .options klu                                      (left out for the default solver)
*
* Each cell is driven with the sequence it passes, through 550 ohm per phase, and each output
* is loaded by 0.25 pF to vss.

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ppf_cell.inc

* The initial solution of an extracted cell lists thousands of nodes, which only lengthens the log.
.options noinit

.param amplitude=0.1 freq=44meg
.csparam freq={freq}

* PHASES (phase k at sense times k quarter turns)
Vsrc0 src0 0 sin(0 {amplitude} {freq} 0 0 0)
Vsrc1 src1 0 sin(0 {amplitude} {freq} 0 0 {90 * sense})
Vsrc2 src2 0 sin(0 {amplitude} {freq} 0 0 {180 * sense})
Vsrc3 src3 0 sin(0 {amplitude} {freq} 0 0 {270 * sense})
Rsrc0 src0 in0 550
Rsrc1 src1 in1 550
Rsrc2 src2 in2 550
Rsrc3 src3 in3 550

Xppf in0 in1 in2 in3 out0 out1 out2 out3 0 ppf
Cload0 out0 0 0.25p
Cload1 out1 0 0.25p
Cload2 out2 0 0.25p
Cload3 out3 0 0.25p

* Every node of an extracted cell over 60000 points would take up to 2 GB, so only the ports are kept.
.save v(in0) v(in1) v(in2) v(in3) v(out0) v(out1) v(out2) v(out3)

.control
tran 5p $&stop 0 5p
rusage tranpoints
let stop_time = time[length(time) - 1]

* AMPLITUDE OVER THE LAST TWO PERIODS
let window = stop - 2 / freq
if window < 0
  let window = 0
end
meas tran out0_high max v(out0) from=$&window to=$&stop
meas tran out0_low min v(out0) from=$&window to=$&stop
meas tran out1_high max v(out1) from=$&window to=$&stop
meas tran out1_low min v(out1) from=$&window to=$&stop
meas tran out2_high max v(out2) from=$&window to=$&stop
meas tran out2_low min v(out2) from=$&window to=$&stop
meas tran out3_high max v(out3) from=$&window to=$&stop
meas tran out3_low min v(out3) from=$&window to=$&stop
let amplitude_out0 = (out0_high - out0_low) / 2
let amplitude_out1 = (out1_high - out1_low) / 2
let amplitude_out2 = (out2_high - out2_low) / 2
let amplitude_out3 = (out3_high - out3_low) / 2
print stop_time amplitude_out0 amplitude_out1 amplitude_out2 amplitude_out3

if waves > 0
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata ppf_tran.dat v(out0) v(out1) v(out2) v(out3)
end
.endc

.end
