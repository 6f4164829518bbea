buffer half operating point without load header, tt

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include buffer_half.cir
.temp 27

vsup vddbuf 0 1.8
vfeed vddbuf vload 0
xbuf vddbuf vload bias 0 buffer_half

.control
foreach supply 1.62 1.8 1.98
  alter vsup $supply
  op
  let per_transistor = 1000 * i(vfeed) / 2
  let tail = v(xbuf.tail)
  let vbc = v(xbuf.b1) - v(xbuf.c1)
  let vce = v(xbuf.c1) - v(xbuf.e1)
  let supply_current = -1000 * i(vsup)
  echo "vddbuf $supply collector_ma = $&per_transistor tail = $&tail vbc = $&vbc vce = $&vce supply_ma = $&supply_current"
end
.endc
.end
