vddbuf ramp, buffer half with load header, detector on the replica base node, fast_cold

.lib cornerMOShv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include buffer_half.cir
.temp -40

.param vcorner=1.98 tramp=100n
vsup vddbuf 0 pwl(0 0 {tramp} {vcorner})
xbuf vddbuf vload bias 0 buffer_half
xhead vddbuf vload bias 0 load_header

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
  let header_vsg = v(vddbuf) - v(xhead.gate)
  meas tran header_on when header_vsg=0.99 rise=1
  meas tran base_at_header_on find v(xbuf.b1) when header_vsg=0.99 rise=1
  let before_on = header_on - 50n
  meas tran base_before_on find v(xbuf.b1) at=$&before_on
  meas tran collector_before_on find v(xbuf.c1) at=$&before_on
  meas tran bias_before_on find v(bias) at=$&before_on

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

  echo "case header fast_cold ramp $ramp step $maxstep"
  echo "vce_max = $&worst"
  rusage trantime tranpoints
end
.endc
.end
