npn13G2 in saturation with a floating collector, settled base voltage against the time step

.lib cornerHBT.lib hbt_bcs
.temp -40

* the operating point takes the dc value, the transient the ramp
vfeed feed 0 dc 1.29 pwl(0 0 10n 1.29)

* kit default, self-heating on
rfeed feed base 18.9k
xq collector base 0 0 npn13G2 Nx=1
ccollector collector 0 4p

* self-heating off
rfeed_cold feed base_cold 18.9k
xq_cold collector_cold base_cold 0 0 npn13G2 Nx=1 selft=0
ccollector_cold collector_cold 0 4p

.control
op
let settled = v(base)
let settled_cold = v(base_cold)
echo "op base = $&settled selft=0 $&settled_cold"

foreach step 0.1n 0.01n 0.001n
  tran $step 200n
  meas tran base_150n find v(base) at=150n
  meas tran base_190n find v(base) at=190n
  meas tran base_cold_190n find v(base_cold) at=190n
  echo "tran step $step base = $&base_190n selft=0 $&base_cold_190n"
end
.endc
.end
