# vddbuf ramp studies

These decks test design review case S1 on one half of the buffer, at schematic level with the kit's models. The half is one emitter-degenerated npn13G2 pair with rppd loads and emitter resistors, an sg13_hv_nmos tail mirrored from an rppd-set reference on `vddbuf`, and a diode-connected npn13G2 replica whose base node (`bias`) feeds both bases through a resistor into Cin. The circuit is in `buffer_half.cir`, together with the load header and a copy of the base feed for the detector. The decks are studies for the review and not the signed-off `rfbuf` cell.

We ramp `vddbuf` from 0 V to 1.98 V at fast_cold in 100 ns (the review's case), in 10 ns (the plan's Vce bench) and in 1 µs, and measure the largest V(collector) − V(emitter) of every npn13G2 (the four pair devices and the replica) over the transient with `meas tran ... max`. `vdd` is not part of the half and is not simulated.

## Circuit

Values are drawn at the typical corner. The corner columns are the kit's sheet resistance, end resistance and MIM area values at each corner and temperature, computed with the project's kit helpers rather than simulated. The base feed is sized so that R·C is 85 ns at fast_cold, which is the worst case the review names.

| part | device | drawn | typ | fast_cold | slow_hot |
|---|---|---|---|---|---|
| pair | npn13G2, Nx=1 | 4 devices, two per transistor, collectors and emitters tied | | | |
| collector load | rppd | w 2 µm, l 3.21 µm | 450 Ω | 407 Ω | 497 Ω |
| emitter resistor | rppd, one per transistor | w 4 µm, l 0.965 µm | 80 Ω | 74 Ω | 86 Ω |
| next-stage load | cap_cmim per collector | 51.59 × 51.59 µm | 4.0 pF | 3.6 pF | 4.4 pF |
| tail | sg13_hv_nmos | w 800 µm, l 1 µm, ng 80 | | | |
| reference diode | sg13_hv_nmos | w 40 µm, l 1 µm, ng 4 | | | |
| reference resistor | rppd from `vddbuf` | w 1 µm, l 33.59 µm | 8.7 kΩ | | |
| replica | npn13G2, Nx=1, collector on base | | | | |
| replica feed | rppd from `vddbuf` | w 1 µm, l 25.03 µm | 6.5 kΩ | | |
| replica emitter | rppd to `vss` | w 1 µm, l 23.08 µm | 6.0 kΩ | | |
| base feed | rppd from `bias` to each base | w 0.5 µm, l 41.395 µm | 21.2 kΩ | 18.9 kΩ | 23.7 kΩ |
| Cin | cap_cmim per base | 57.68 × 57.68 µm | 5.0 pF | 4.5 pF | 5.5 pF |
| header | sg13_hv_pmos, body on `vddbuf` | w 500 µm, l 0.45 µm, ng 50 | | | |
| detector | inverter on the sense node | hv nMOS w 1 µm, l 1 µm; hv pMOS w 20 µm, l 0.45 µm | | | |
| base feed copy | rppd into cap_cmim | w 0.5 µm, l 416.915 µm; 18.2 × 18.2 µm | | 188.9 kΩ, 450 fF | |

The detector output drives the header gate directly, so the gate follows `vddbuf` while the sense node is low and the header stays off. Two header variants are simulated:

- `vddbuf_ramp_header.sp` puts the detector on the replica base node `bias`, as the plan describes it.
- `vddbuf_ramp_header_copy.sp` puts it on a node fed from `bias` through ten times the base resistor into a tenth of Cin, which follows the buffer bases with the same time constant and loads neither.

At tt (`buffer_half_op_tt.sp`) the half draws 1.02 mA per transistor at 1.8 V:

| vddbuf | collector current per transistor | tail node | Vbc | Vce | supply current |
|---|---|---|---|---|---|
| 1.62 V | 0.833 mA | 0.248 V | −0.094 V | 0.931 V | 1.83 mA |
| 1.80 V | 1.018 mA | 0.306 V | −0.109 V | 0.954 V | 2.23 mA |
| 1.98 V | 1.205 mA | 0.365 V | −0.125 V | 0.977 V | 2.64 mA |

## Running

Each run used a folder in /tmp holding a copy of the kit's `.spiceinit` with `set num_threads=1` appended, and no other netlists. ngspice looks for `buffer_half.cir` in the working folder before the deck's folder, so a stray copy there would be used instead.

```
cd /tmp/s1run
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $REPO/benches/studies/vddbuf_ramp_bare.sp
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b -D maxstep=0.02n $REPO/benches/studies/vddbuf_ramp_header_copy.sp
```

REPO is the checkout. The fast ramps run to 600 ns with a step of `maxstep` (0.1 ns unless given with `-D`), and the 1 µs ramp runs to 2 µs at ten times that. We used ngspice 45 with its default solver. The tran column is ngspice's `rusage trantime` per transient, which this ngspice 45 build measures as elapsed time and not as CPU time (two copies on one core double it while the user time stays). The user times are the process user time from `/usr/bin/time`, one thread.

## Results at fast_cold

The corner is ff with bcs passives and HBT at −40 °C and `vddbuf` 1.98 V, and the step is 0.1 ns. "Header on" is the time the header's source-gate voltage reaches 0.99 V. Base voltages are V(b1).

| deck | ramp | vce_max | at | bases at end of ramp | header on | bases 50 ns before | bases at header on | tran s, elapsed |
|---|---|---|---|---|---|---|---|---|
| `vddbuf_ramp_bare.sp` | 100 ns | 1.980 V | 115 ns | 0.522 V | | | | 1.05 |
| | 10 ns | 1.980 V | 41 ns | 0.068 V | | | | 0.95 |
| | 1 µs | 1.123 V | 604 ns | 1.272 V | | | | 0.40 |
| `vddbuf_ramp_header.sp` | 100 ns | 1.980 V | 119 ns | 0.522 V | 126 ns | 0.340 V | 0.705 V | 1.41 |
| | 10 ns | 1.943 V | 104 ns | 0.067 V | 106 ns | 0.513 V | 0.833 V | 1.36 |
| | 1 µs | 1.116 V | 598 ns | 1.272 V | 552 ns | 0.717 V | 0.792 V | 0.50 |
| `vddbuf_ramp_header_copy.sp` | 100 ns | 1.305 V | 375 ns | 0.515 V | 370 ns | 0.950 V | 1.051 V | 1.69 |
| | 10 ns | 1.305 V | 333 ns | 0.065 V | 329 ns | 0.950 V | 1.051 V | 1.67 |
| | 1 µs | 1.096 V | 627 ns | 1.271 V | 643 ns | 0.844 V | 0.906 V | 0.60 |

The peak is on the pair in every run. The replica's largest Vce is 0.848 V in every run, since its collector sits on its base. Process user time was 2.41 s for the bare deck, 3.31 s for the header deck and 4.02 s for the copy deck, each with all three ramps. CPU times on this shared machine varied by up to about 30% between repeated runs.

The bare deck also prints `bias` when the bases pass 1.0 V. In both fast ramps that is 1.301 V, with Vce still 1.559 V, against 1.386 V for `bias` at 600 ns and 1.388 V at the end of the 1 µs run.

The same decks with `-D maxstep=0.02n`, and the copy deck with `-D maxstep=0.005n`:

| deck | step | 100 ns | 10 ns | 1 µs | user CPU-s |
|---|---|---|---|---|---|
| `vddbuf_ramp_bare.sp` | 0.02 ns | 1.980 V | 1.980 V | 1.123 V | 14.4 |
| `vddbuf_ramp_header.sp` | 0.02 ns | 1.980 V | 1.943 V | 1.116 V | 18.0 |
| `vddbuf_ramp_header_copy.sp` | 0.02 ns | 1.341 V | 1.341 V | 1.096 V | 13.0 |
| `vddbuf_ramp_header_copy.sp` | 0.005 ns | 1.394 V | 1.394 V | 1.096 V | 59.4 |

## Results at slow_hot

`header_dc_slow_hot.sp` holds three halves on one `vddbuf` (ss, wcs passives and HBT, 125 °C, 1.62 V): one without a header, one with each header variant. It prints the operating point and then checks it at the end of a 1 µs ramp held to 3 µs, where the drop, the tail node and Vbc agree with the operating point within 0.1 mV. Process user time 2.90 s, of which 2.55 s is the transient.

| half | header drop | tail node | Vbc (both sides) | Vce | vce_max in the 1 µs ramp |
|---|---|---|---|---|---|
| no header | 0 | 0.2210 V | −0.2120 V | 0.969 V | 1.108 V |
| detector on `bias` | 42.6 mV | 0.2209 V | −0.1694 V | 0.927 V | 1.070 V |
| detector on the copy | 42.6 mV | 0.2209 V | −0.1694 V | 0.927 V | 1.057 V |

The header fits both DC windows at slow_hot. The tail node moves by less than 0.1 mV and stays above 0.2 V, although by only 21 mV, which is set by the bias and not by the header. The header costs 43 mV of base-collector reverse bias, which leaves 0.17 V.

## Findings

Case S1 holds. Without a header the bases reach 0.52 V by the end of the 100 ns ramp, the tail holds the emitters near 0 V, and the collectors sit at the rail, so Vce is 1.98 V. The 10 ns ramp gives the same 1.98 V. The 1 µs ramp stays at 1.12 V, which is why a bench that ramps only in 1 µs misses the case.

A header whose detector watches the replica base node does not fix it (1.98 V in 100 ns, 1.94 V in 10 ns). `bias` is a low-impedance node that rises with the rail, and it crosses the detector threshold while the bases are still 0.7 to 0.8 V, about one time constant behind. At fast_cold a threshold on `bias` alone would have to sit within about 0.09 V of its final value, because in the bare fast ramps Vce is still 1.56 V when the bases pass 1.0 V, and `bias` is then already 1.30 V of its final 1.39 V. The same margin would have to hold at every other corner.

The header fixes the case when the detector watches a node that lags like the bases. With the copy of the base feed, both fast ramps peak at 1.305 V and the 1 µs ramp at 1.096 V, against the specification's 1.5 V. At slow_hot the header drops 43 mV and both DC windows hold.

While the header is off, the tail draws its current from the bases through the saturated pair. 50 ns before the header turns on, the bases have stopped at 0.950 V with the collectors at 10 mV (the base-collector junction 0.94 V forward), and `bias` has sagged to 1.288 V. Note that a detector on the bases themselves, at this threshold, would never fire. The copy does not carry that load, which is why it does turn the header on, with the bases 0.3 V below their final value. The margin to 1.5 V therefore depends on where the bases stall and on the detector threshold, and the stall level is affected by the numerical issue below.

## Step dependence of the saturated npn13G2

The level at which the bases stall while the header is off depends on the time step (0.950, 0.932 and 0.901 V at 0.1, 0.02 and 0.005 ns), and so does the copy deck's peak (1.305, 1.341 and 1.394 V). `npn_saturation_step.sp` reduces this to one npn13G2 (hbt_bcs, −40 °C) with its collector floating on 4 pF and its base fed from 1.29 V through 18.9 kΩ. The operating point puts the base at 0.9675 V, and the settled transient gives 0.9635, 0.9362 and 0.8804 V at steps of 0.1, 0.01 and 0.001 ns, flat between 150 and 190 ns. A second device with `selft=0` gives the same figures within 0.2 mV, and the kit's NQS switch (`sw_nqs`) is already off. The process user time was 7.77 s.

A settled transient should agree with the operating point, and the finer steps move away from it, so we take the 0.1 ns figures as the nearest to the device's real behaviour and quote the others beside them. The bare deck and the `bias`-detector deck do not depend on the step.

## Not covered

- Schematic level only, one half, with no extraction, layout parasitics, qgen network or mixer load behind the 4 pF.
- The ramps run at fast_cold only, at 100 ns (the review's case), 10 ns (the plan's bench) and 1 µs. slow_hot has its operating point and a 1 µs ramp, and tt has an operating point only. The other CI corners, ramps of `vdd`, `vddbuf` ramped with `vdd` at 0 and the −10 dBm transient were not run.
- The base time constant is 85 ns at fast_cold only. The same parts give 106 ns at typ and 130 ns at slow_hot, above the 85 ns the plan allows, so the real base network will differ.
- The replica here is diode-connected, so its Vce is its Vbe. A replica fed from a current source, with its base behind a compensation resistor, would see its collector pulled toward the rail until its base comes up, and was not simulated.
- The detector is a ratioed inverter without hysteresis. Its threshold over corners, mismatch and supply noise was not studied, and the header was not checked for the −10 dBm windows.
- The base-collector forward bias while the header is off (0.94 V at fast_cold) was not judged against any rule.
- KLU was not used. Nothing here was compared with the signed-off benches.
