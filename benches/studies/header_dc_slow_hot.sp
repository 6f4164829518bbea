buffer half operating point with load header, slow_hot

.lib cornerMOShv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include buffer_half.cir
.temp 125

* the operating point takes the dc value, the transient the ramp
vsup vddbuf 0 dc 1.62 pwl(0 0 1u 1.62)

* no header
vtie vddbuf vload_bare 0
xbare vddbuf vload_bare bias_bare 0 buffer_half

* detector on the replica base node
xheader vddbuf vload_header bias_header 0 buffer_half
xhead_header vddbuf vload_header bias_header 0 load_header

* detector on a copy of the base feed
xheader_copy vddbuf vload_header_copy bias_header_copy 0 buffer_half
xsense bias_header_copy sense 0 base_copy
xhead_header_copy vddbuf vload_header_copy sense 0 load_header

.control
op
echo "operating point, slow_hot, vddbuf 1.62 V"
foreach half bare header header_copy
  let drop = v(vddbuf) - v(vload_{$half})
  let tail = v(x{$half}.tail)
  let vbc1 = v(x{$half}.b1) - v(x{$half}.c1)
  let vbc2 = v(x{$half}.b2) - v(x{$half}.c2)
  let vce1 = v(x{$half}.c1) - v(x{$half}.e1)
  echo "case $half header_drop = $&drop tail = $&tail vbc = $&vbc1 $&vbc2 vce = $&vce1"
end

tran 1n 3u
echo "end of a 1 us ramp at 3 us, slow_hot"
foreach half bare header header_copy
  let drop = v(vddbuf) - v(vload_{$half})
  let tail = v(x{$half}.tail)
  let vbc1 = v(x{$half}.b1) - v(x{$half}.c1)
  let vce1 = v(x{$half}.c1) - v(x{$half}.e1)
  meas tran drop_$half find drop at=3u
  meas tran tail_$half find tail at=3u
  meas tran vbc_$half find vbc1 at=3u
  meas tran vcemax_$half max vce1
end
rusage trantime tranpoints
.endc
.end
