vddbuf ramp, buffer half without load header, fast_cold

.lib cornerMOShv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include buffer_half.cir
.temp -40

.param vcorner=1.98 tramp=100n
vsup vddbuf 0 pwl(0 0 {tramp} {vcorner})
xbuf vddbuf vddbuf bias 0 buffer_half

.control
* ngspice -D maxstep=... overrides the step
if $?maxstep = 0
  set maxstep = 0.1n
end
let slowstep = 10 * $maxstep

foreach ramp 100n 10n 1u
  alterparam tramp=$ramp
  reset
  if $ramp eq 1u
    tran $&slowstep 2u
  else
    tran $maxstep 600n
  end

  * every npn13G2
  let vce_q1a = v(xbuf.c1) - v(xbuf.e1)
  let vce_q1b = v(xbuf.c1) - v(xbuf.e1)
  let vce_q2a = v(xbuf.c2) - v(xbuf.e2)
  let vce_q2b = v(xbuf.c2) - v(xbuf.e2)
  let vce_qrep = v(bias) - v(xbuf.erep)
  meas tran peak_q1a max vce_q1a
  meas tran peak_q1b max vce_q1b
  meas tran peak_q2a max vce_q2a
  meas tran peak_q2b max vce_q2b
  meas tran peak_qrep max vce_qrep
  meas tran base_at_ramp_end find v(xbuf.b1) at=$ramp
  meas tran bias_at_base_1v find v(bias) when v(xbuf.b1)=1.0 rise=1
  meas tran vce_at_base_1v find vce_q1a when v(xbuf.b1)=1.0 rise=1
  let bias_at_end = v(bias)[length(time) - 1]

  * worst device
  let worst = peak_q1a
  if peak_q1b > worst
    let worst = peak_q1b
  end
  if peak_q2a > worst
    let worst = peak_q2a
  end
  if peak_q2b > worst
    let worst = peak_q2b
  end
  if peak_qrep > worst
    let worst = peak_qrep
  end

  echo "case bare fast_cold ramp $ramp step $maxstep"
  echo "bias_at_end = $&bias_at_end"
  echo "vce_max = $&worst"
  rusage trantime tranpoints
end
.endc
.end
