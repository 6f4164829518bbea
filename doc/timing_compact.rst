Transient cost of the polyphase cells
=====================================

Written by ``python3 -m sonnet_quad.timing``. Each netlist ran once through benches/ppf_tran.sp for 300 ns at tt, with a maximum step of 5 ps, in one ngspice process on one thread. Four 44 MHz phases of 100 mV, in the order the cell passes, drive the inputs through 550 ohm, and each output is loaded by 0.25 pF. CPU-s is the user and system time of the ngspice process from its start to its exit. The output amplitude is half the peak-to-peak swing of each output over the last two periods, from the smallest to the largest of the four.

Run at commit 448e7eb+changes of sonnet-quad on 2026-12-21 05:29 UTC, nproc 8, ngspice-45, AMD EPYC.

Netlists: build/spice, build/extracted.

==============  ======  ================  ===========  =====================
netlist         solver  CPU-s per 300 ns  time points  output amplitude (mV)
==============  ======  ================  ===========  =====================
irpf schematic  KLU     9.3               60008        60.6
irpf extracted  KLU     45.1              60008        56.5
qgen schematic  KLU     7.2               60008        82.8
qgen extracted  KLU     36.8              60008        77.7
==============  ======  ================  ===========  =====================

Both extracted cells with KLU take 81.9 CPU-s together against the target of at most 40 CPU-s, which does not meet it.
