Polyphase cells after extraction
================================

The first layouts of ``qgen`` and ``irpf`` were clean in DRC, LVS and extraction but failed after it. Wiring added 3 to 11% to every arm and moved the irpf nulls 4 to 8% down, and the two extracted cells cost 460 CPU-s per 300 ns transient with KLU. The cells were redrawn as the design notes (Polyphase cells) describe: one rppd per half-arm, dummies that no extraction sees, Metal2 routes doubled on Metal3, shielded node tracks that other routes cross only over a ``vss`` patch, and a floorplan where no live unit faces a unit of another quadrant and another stage. This note gives the extracted figures of the redrawn cells. Every figure below was made on the cells that ``make`` builds from ``designs/dqdc.yaml`` at the commit that added this note and that ``make extract`` (``signoff extract signoff/dqdc.toml irpf qgen``, Magic "rc") extracts. The transient table names the commit it was run at. The ``irpf`` has since moved to impedance level k = 2 (*Down-converter hand analysis*, Impedance level of the irpf), so the ``irpf`` figures below are those of the first ``irpf``. The listed misses in ``tests/misses.txt`` give the extracted figures of the ``irpf`` at k = 2, and *Down-converter floorplan* its area.

Nulls and image rejection
-------------------------

The figures come from ``python3 -m sonnet_quad.sweep CELL --view extracted``, which runs ``benches/ppf_sweep.sp`` at tt with the kit's typical passives, 550 Ω sources and 0.25 pF loads, and finds each null within 8% of its realized pole. The realized poles are those of ``build/cells/CELL.json``. The schematic nulls from the same bench agree with the realized poles within 0.002%, and with the hand analysis within 0.0001% (``tests/test_ppf_sweep.py``).

.. list-table::
   :header-rows: 1

   * - cell, stage
     - realized pole (MHz)
     - extracted null (MHz)
     - error
     - before the redraw (MHz, ideal sources)
   * - irpf, 1
     - 55.245
     - 54.531
     - −1.29%
     - 50.7
   * - irpf, 2
     - 44.172
     - 43.909
     - −0.60%
     - 41.8
   * - irpf, 3
     - 33.134
     - 32.526
     - −1.84%
     - 31.2
   * - qgen, 1
     - 530.935
     - 527.485
     - −0.65%
     -
   * - qgen, 2
     - 265.360
     - 264.249
     - −0.42%
     -
   * - qgen, 3
     - 132.682
     - 130.884
     - −1.36%
     -

The irpf rejects the image sequence by 91.1 dB at 44 MHz from 550 Ω sources into 0.25 pF, against the 80 dB that the repair asked for and 68.3 dB before the redraw (ideal sources). Three nulls miss the 1% goal by 0.3 to 0.8%. The three cases stand as listed misses in ``tests/misses.txt``.

What still moves the nulls was found by taking the extracted netlists apart. With every coupling capacitor removed, the wiring resistance alone puts the first irpf null 1.3% low, although each end of an arm sees only 6 to 8 Ω to its capacitor group. The rest comes from capacitance between the plates of one unit outside its MIM area (18 fF on a 2.9 pF irpf group, 0.6%) and from couplings between neighbouring phases of different stages. A nodal solve of the drawn circuit with the extracted couplings added puts the irpf nulls within 1% of those of the extracted netlist with its wiring resistance removed. Three findings shaped the redraw:

- A coupling from an input node to an output node of one phase bypasses all three stages. In the first shielded layout, 0.54 fF of it, from an input fan under an output lane, moved the irpf nulls by up to 3%. Every crossing now has a ``vss`` patch between the two routes. 0.29 fF remains in irpf and 0.19 fF in qgen, and a nodal solve with only that capacitor moves the irpf nulls by up to 1.5% (design review G3), so it is the largest single part of the misses left.
- Capacitance between consecutive nodes of one phase (up to 16 fF across an irpf arm) lies across a resistor and only fills its null, to about −86 dB in a nodal solve.
- A unit facing a unit of the neighbouring quadrant in another stage couples neighbouring phases across stages, which moves nulls. The plain ``qgen`` fill had such pairs, and the dummy column and row at its quadrant edges remove them. A coupling of 1.0 fF in ``qgen`` and 1.45 fF in ``irpf`` remains between the first-stage node of one phase and the output of the neighbouring phase, and its source has not been found.

The shielding costs passed-sequence gain. The shields and patches add 46 to 71 fF to ``vss`` on every qgen node, against its 300 fF groups, and the extracted qgen passes the wanted sequence with −6.15 dB at 200 MHz against −4.41 dB for the drawn circuit. The irpf loses 0.39 dB (−2.13 against −1.74 dB at 44 MHz). The gain budget of the *Down-converter hand analysis* uses drawn values and does not hold these losses yet. With the extracted capacitance of both cells added, the budget leaves 1.27 dB of the gain row at slow_hot instead of 3.51 dB (design review G4).

Phase symmetry
--------------

``python3 -m sonnet_quad.checks.phase_symmetry`` passes the extracted ``qgen`` (worst difference 0.0063 Ω against a tolerance of 0.01 Ω plus 1e-4 of the value). On ``irpf`` it reports eleven paths on which phase 0 has 0.014 to 0.019 Ω less than the other three phases, between the first and third capacitor groups and their tracks. The four quadrants are drawn by one function through a quarter turn, and the difference is 1.9e-5 of a 1 kΩ arm, so it was not traced further. It stands as a listed miss.

Transient cost
--------------

The tables are written by ``python3 -m sonnet_quad.timing``, which runs ``benches/ppf_tran.sp`` on each netlist for 300 ns at tt with a 5 ps maximum step, one thread per run and two runs at once, and reads the CPU seconds of the ngspice process. The first table is the layout before the redraw and the second the redrawn cells.

.. include:: timing_before.rst
   :start-line: 3

.. include:: timing.rst
   :start-line: 3

The third table is the ``irpf`` at level k = 2, as drawn today, with the unchanged ``qgen``, run with KLU only on another kind of processor. Its figures compare with one another and not with the tables above. The ``irpf`` at k = 2 costs 37.3 CPU-s extracted, and both cells together still miss the 40 CPU-s target.

.. include:: timing_level2.rst
   :start-line: 3

Both extracted cells together take 89.3 CPU-s with KLU, more than twice the 40 CPU-s the repair asked for. The first table was run while another job loaded the machine, so its figures run high; the issue that asked for the repair measured the same extracted cells at 181 and 279 CPU-s. The 456 dummies are gone from the simulation and each arm is two rppd devices, so the schematic of irpf costs 9 CPU-s instead of 55 to 70. What remains is the extracted RC network, 413 resistors in the signal nets and 716 in ``vss`` for irpf, 158 and 604 for qgen. A run with every ``vss`` node of the extraction merged into one took 52 CPU-s for irpf and 32 CPU-s for qgen on the layout before the shields, so the ``vss`` network is the next thing to cut. ``tests/test_timing.py`` compares KLU with the default solver on 10 ns of the extracted qgen, and their outputs differ by about 1e-11 V where the test allows 1e-5 of the largest output.

Cell areas
----------

The areas are signoff's figures ``qgen.area_um2`` and ``irpf.area_um2`` from ``signoff run signoff/dqdc.toml``. The capacitor arrays are the Metal5 outlines of ``build/cells/CELL.json`` (``cap_extent_nm``).

.. list-table::
   :header-rows: 1

   * - cell
     - cell area (µm²)
     - before the redraw (µm²)
     - capacitor array (µm²)
   * - qgen
     - 67,081
     - 21,659
     - 10,795 (10 × 10 sites, 36 live)
   * - irpf
     - 116,100
     - 74,578
     - 43,597 (14 × 14 sites, 128 live)
   * - both
     - 183,181
     - 96,237
     -

The redraw nearly doubled the two cells. Each side now carries a 7 µm strip for the top plate lanes, four shielded tracks 19 µm deep and a band as deep as array a plus the links under it, which is set by the longest half-arm (22.9 µm in ``qgen``). Together the cells take 92% of the block's 200,000 µm², so the top cell cannot close with them as drawn. The levers are the corners of each cell, which are empty outside the bands, a band that folds the longest half-arms of ``qgen``, and narrower shields and patches where the figures above leave room.
