Transient cost of the polyphase cells
=====================================

Written by ``python3 -m sonnet_quad.timing``. Each netlist ran once through benches/ppf_tran.sp for 300 ns at tt, with a maximum step of 5 ps, in one ngspice process on one thread. Four 44 MHz phases of 100 mV, in the order the cell passes, drive the inputs through 550 ohm, and each output is loaded by 0.25 pF. CPU-s is the user and system time of the ngspice process from its start to its exit. The output amplitude is half the peak-to-peak swing of each output over the last two periods, from the smallest to the largest of the four.

Run at commit 336449d+changes of sonnet-quad on 2026-12-20 21:42 UTC, nproc 8, ngspice-45, Intel(R) Xeon(R) Processor @ 2.00GHz.

Netlists: copies of build/spice and build/extracted at commit 336449d, read from a scratch folder outside the project.

==============  =======  ================  ===========  =====================
netlist         solver   CPU-s per 300 ns  time points  output amplitude (mV)
==============  =======  ================  ===========  =====================
irpf schematic  default  70.2              60008        52.3
irpf schematic  KLU      79.6              60008        52.3
irpf extracted  default  not run here
irpf extracted  KLU      258.8             60008        50.5
qgen schematic  default  94.4              60008        81.6
qgen schematic  KLU      93.0              60008        81.6
qgen extracted  default  not run here
qgen extracted  KLU      425.3             60008        77.5
==============  =======  ================  ===========  =====================

Both extracted cells with KLU take 684.1 CPU-s together against the target of at most 40 CPU-s, which does not meet it.

The netlists are the copies of build/spice and build/extracted at commit 336449d, taken before the layout of both cells was rewritten with fewer, longer resistors.

The extracted netlists were not run with the default solver here, because an earlier run of the extracted irpf took about 8,000 CPU-s. For comparison, the issue "Polyphase cells after extraction: wiring resistance and simulation cost", section 2, measured the extracted irpf at 181 CPU-s and the extracted qgen at 279 CPU-s with KLU, and the irpf schematic at 55 CPU-s and the qgen schematic at 81 CPU-s with the default solver.
