Polyphase cells after extraction
================================

``qgen`` and ``irpf`` are drawn in compact strips (*Down-converter design notes*, Polyphase cells). Each side of the capacitor array carries a corridor for the top plate lanes and, beside each other under it, the shielded node tracks and the resistor band, so the strip is as deep as the deeper of the two. The ``irpf`` is at impedance level k = 2 with 3 µm arms, and the ``qgen`` arms are 1 µm wide so that its strip fits its budget. This note gives the figures of these cells after extraction, and of the variants that try the compiler away from the shipped description.

Every figure in the sections on areas, nulls, gain and phase symmetry was made on the cells that ``make`` builds from ``designs/dqdc.yaml`` at commit 448e7eb and that ``make extract`` (``signoff extract signoff/dqdc.toml irpf qgen``, Magic "rc") extracts. The transient table and the variant table name their own runs.

Areas
-----

The areas are signoff's figures ``irpf.area_um2`` and ``qgen.area_um2`` from ``signoff run signoff/dqdc.toml --only drc,lvs``. The array width a is ``cap_extent_nm`` and the strip depth d is ``strip_depth_nm`` of ``build/cells/CELL.json``. The budgets and the depths they allow are those of *Down-converter floorplan*.

.. list-table::
   :header-rows: 1

   * - cell
     - area (µm²)
     - budget (µm²)
     - a (µm)
     - d (µm)
     - d the budget allows (µm)
     - area in the first strips (µm²)
   * - ``irpf``
     - 61,469
     - 65,000
     - 156.9
     - 45.5
     - 49.0
     - 97,319
   * - ``qgen``
     - 29,303
     - 30,000
     - 103.9
     - 33.6
     - 34.7
     - 67,081

The ``irpf`` strip is set by its resistor band, whose array a is as deep as the 22.4 µm half-arm of the last stage (4 kΩ trimmed by 0.980) with its two end dummies, plus the links under it. The ``qgen`` strip is set by its band as well. With 1 µm arms array b, whose five rows are spaced by its lanes, lies deeper than array a, and the links pass under the lowest entry of array b. With 3 µm arms the ``qgen`` band would end 22 µm past its side of the array, and the loader refuses such a section, naming ``rppd_w_um``.

Nulls and image rejection
-------------------------

The figures come from ``python3 -m sonnet_quad.sweep CELL --view extracted``, which runs ``benches/ppf_sweep.sp`` at tt with the kit's typical passives, 550 Ω sources and 0.25 pF loads, and finds each null within 8% of its target pole. The target poles are those of the whole unit counts (``target_poles_mhz`` of ``build/cells/CELL.json``), and the drawn arms carry the trims of the description, ``irpf`` 0.970, 1.010 and 0.980 and ``qgen`` 0.980, 0.990 and 0.987. The schematic nulls from the same bench lie within 0.002% of the drawn poles.

.. list-table::
   :header-rows: 1

   * - cell, stage
     - target pole (MHz)
     - extracted null (MHz)
     - error
     - depth (dB)
     - untrimmed error
   * - irpf, 1
     - 55.272
     - 55.417
     - +0.26%
     - −76.9
     - −3.00%
   * - irpf, 2
     - 44.225
     - 44.147
     - −0.18%
     - −79.8
     - +0.99%
   * - irpf, 3
     - 33.164
     - 33.146
     - −0.06%
     - −70.2
     - −2.00%
   * - qgen, 1
     - 530.395
     - 530.329
     - −0.01%
     - −67.7
     - −2.02%
   * - qgen, 2
     - 265.365
     - 265.379
     - +0.01%
     - −55.7
     - −1.02%
   * - qgen, 3
     - 132.725
     - 132.635
     - −0.07%
     - −50.4
     - −1.35%

Every null lies within 0.3% of its target. The extracted ``irpf`` rejects the image sequence by 79.5 dB at 44 MHz, against 87.6 dB for the untrimmed schematic and the 85 dB that the compact redraw aimed for, and 75.7 dB untrimmed. The ``irpf`` at k = 2 in the first strips rejected 77.4 dB. The rejection stands as a listed miss in ``tests/misses.txt``, and ``tests/test_ppf_sweep.py`` holds the 79 dB that the trims reached as a floor.

The trims follow the kit's passive corners, because they scale the drawn resistance and the corners scale every arm and every group alike. In the corner sweeps of the separate review of the trims (design review T5), made with a copy of the sweep deck at the kit's wcs and bcs passives, the trimmed nulls stay within 0.54% of each corner's own targets in ``irpf`` and 0.20% in ``qgen``, against −2.7 to −3.4% untrimmed. The rejection at 44 MHz is a tt figure, though: the corners move every pole by about 19%, so which null lands near 44 MHz decides it.

.. list-table::
   :header-rows: 1

   * - corner
     - trimmed ``irpf`` at 44 MHz (dB)
     - untrimmed (dB)
   * - tt
     - 79.5
     - 75.6
   * - slow_hot
     - 68.8
     - 76.7
   * - fast_cold
     - 61.2
     - 59.4

The trims came from two rounds on the extraction. The untrimmed nulls of commit 46bab0b gave each stage's scale as the ratio of its null to its target, and a second build and extraction with those scales, rounded to 0.001, put every null within 0.3%. The arms scale the drawn resistance, so the trims stay right where the coupling stays, and a change of the strips calls for new trims. The hand analysis keeps to the untrimmed network, with the extraction's table where it counts wiring.

The links between the halves of an arm must cross in the gap between the two arrays (*Down-converter design notes*, Polyphase cells), and the entry of the third stage crossed the rise of the first. That put 0.51 fF between their mid nodes, which bypasses the second stage, and deleting only those capacitors from the netlist gave 78.6 dB in ngspice (design review W1). The entries are now 0.6 µm wide where they cross, and the rises stand 3 µm apart, which leaves 0.38 fF and moved the untrimmed middle ``irpf`` null from +1.31% to +0.99% and the rejection from 74.5 to 75.7 dB.

On the cells of c0c8008, before the link change and without trims, a nodal solve of the drawn ``irpf`` with the extracted capacitance table added (``sonnet_quad.analysis.parasitics`` and ``sonnet_quad.analysis.polyphase``) put the nulls at 54.20, 44.87 and 32.54 MHz against 53.56, 44.80 and 32.46 MHz extracted, and the rejection at 75.1 dB, so capacitance explains all but about 1.2% of the first null, which the wiring resistance takes. Taking that table apart by kind of coupling:

- Coupling between nodes of one phase, 38 fF a phase in ``irpf`` and 31 fF in ``qgen``. Alone, it moves the middle null up by 3% and leaves 69.8 dB at 44 MHz.
- Coupling that parallels a cap group (a node to the next stage's node of the neighbouring phase), 36 fF a phase, moves every null down by about 0.9%.
- Capacitance to ``vss`` alone moves no null.

Labelled extractions of the ``irpf`` with parts of the drawing removed, made outside the product, show where the coupling between inner nodes of one phase comes from. Of the 15.7 fF between the first and second inner nodes, the capacitor array gives 6.2 fF (about 3 fF between bottom plates of neighbouring groups on Metal5 and 3 fF between top plates, in a labelled extraction of the array alone) and the TopMetal2 lanes 8.3 fF, because the lanes of one phase run side by side for more than 100 µm from the taps to the next strip. Of the 9.3 fF between the second inner node and the output, the lanes give 8.2 fF. The nodal solve is not sensitive to the lanes' share, though: the couplings to which the 44 MHz figure responds most are those that bypass two or more stages, 0.22 fF from input to output (G3), half from the array and half from the strips, and 0.51 fF between the mid nodes of the first and third stages, where their links cross in the gap between the arrays. Dropping either one from the table gives 83.6 or 81.2 dB, but dropping both gives 77.5 dB, because the figure at one frequency is the sum of what every coupling leaves.

The redraw did not bring the plate coupling, which the first strips had too (15.6 fF between the first and second inner nodes there), but at k = 2 the groups are half as large, so the same coupling weighs twice as much. The trims put the nulls back in place, but the coupling also leaves them 70 to 80 dB deep, which bounds the rejection between them. A ``vss`` line on Metal5 between the bottom plates of different groups would take the bottom plate part of it to ``vss``, and brings the trimmed ``irpf`` to 86.8 dB in the nodal solve. It fits the 1.2 µm gap of the ``qgen`` plates, but the 10.1 µm ``irpf`` plates are wide metal and need 0.6 µm on either side of it, so it is not built.

Passed-sequence gain
--------------------

``tests/test_ppf_ac.py`` runs ``benches/ppf_ac.sp`` on the extracted cells and compares the passed sequence with the drawn circuit, each cell driven without source resistance into 0.25 pF. The extracted ``irpf`` passes −2.86 dB at 44 MHz against −2.28 dB drawn, 0.58 dB lower, which meets the 0.8 dB that the redraw aimed for. The extracted ``qgen`` passes −5.47 dB at 200 MHz against −4.22 dB drawn, 1.26 dB lower (1.74 dB in the first strips). Its nodes see 31 to 48 fF to ``vss`` from the tracks, taps, landings and routes, against 300 fF cap groups.

Phase symmetry
--------------

``python3 -m sonnet_quad.checks.phase_symmetry`` passes the extracted ``qgen`` (worst difference 0.0048 Ω). On ``irpf`` it reports five paths round the cap taps of the second inner node on which phase 0 differs from its neighbours by up to 0.0123 Ω, against a tolerance of 0.0108 Ω. The four quadrants are drawn by one function through a quarter turn, and the difference is 3e-6 of a 4 kΩ arm, so it stands as a listed miss.

Variants
--------

The descriptions in ``tests/cases/variants/`` each change one polyphase section of the shipped description. ``make variants`` builds them, and ``tests/test_variants.py`` runs signoff's drc and lvs on each one (``signoff run signoff/dqdc.toml -D build=build/variants/NAME -D variant=-NAME --only drc,lvs``). At commit 46bab0b every variant but ``irpf_8k_3um`` drew, and both of its cells were clean in DRC and LVS. Before the compact redraw two of the four variants that the issue tried could not be drawn and two failed DRC on TopMetal2 spacing. The extracted nulls below came from ``signoff extract`` of each variant's build and ``python3 -m sonnet_quad.sweep CELL --view extracted --build build/variants/NAME --description tests/cases/variants/NAME.yaml``, with ``--if-mhz 36`` for the 36 MHz ``irpf``. Only the changed cell is listed. The others are the shipped cells.

.. list-table::
   :header-rows: 1

   * - variant
     - changed cell
     - realized poles (MHz)
     - extracted nulls (MHz)
     - rejection
   * - ``irpf_4stage_240``: a 4-stage ``irpf`` for a 36 MHz IF, 1 to 2.5 kΩ, 240 fF units
     - ``irpf``
     - 47.35, 36.81, 30.12, 26.51
     - 46.0, 33.25, 25.0 (three dips only)
     - 77.6 dB at 36 MHz
   * - ``irpf_4stage_120``: the same with 120 fF units
     - ``irpf``
     - 47.40, 36.84, 30.15, 26.53
     - 45.85, 33.2, 24.85 (three dips only)
     - 76.1 dB at 36 MHz
   * - ``qgen_400_80``: a ``qgen`` for a 400 MHz LO, 80 fF units, 3 µm arms
     - ``qgen``
     - 568.55, 398.01, 265.19
     - 553.93, 397.17, 257.67
     -
   * - ``qgen_400_40``: the same with 40 fF units
     - ``qgen``
     - 568.78, 398.17, 265.30
     - 543.71, 392.00, 256.28
     -
   * - ``qgen_4stage_lanes``: four equal 500 Ω ``qgen`` stages at 795.8 MHz, which once had no room for their lanes
     - ``qgen``
     - 796.63 four times
     - no dip within 8%
     -
   * - ``irpf_8k_3um``: the shipped ``irpf`` at twice its impedance, 4 to 8 kΩ in 3 µm arms
     - ``irpf``
     - refused by the loader, naming ``rppd_w_um``
     -
     -
   * - ``shipped``: ``designs/dqdc.yaml``
     - both
     - as above
     - as above
     - 75.7 dB at 44 MHz

Every variant that the loader takes draws and passes DRC and LVS, but none meets the 1% null goal after extraction. The 4-stage ``irpf`` has four stage boundaries in each quadrant, and its two middle nulls merge into one dip at 33.2 MHz. The ``qgen`` of 40 fF units misses by up to 4.4%, because its groups are the smallest against the same coupling. A sweep that finds no null near a pole reports "no result" and fails. The band of ``irpf_8k_3um`` would end 30.4 µm past its strip, and the loader refuses it in one line (design review W2). Its DRC and LVS case stands as a listed miss.

Transient cost
--------------

``python3 -m sonnet_quad.timing`` runs ``benches/ppf_tran.sp`` on each netlist for 300 ns at tt with a 5 ps maximum step, one thread per run and two runs at once, and reads the CPU seconds of the ngspice process. The table below is the compact cells.

.. include:: timing_compact.rst

Both extracted cells take 81.9 CPU-s with KLU in this table, which misses the 40 CPU-s target. The machine's speed moved during the session: the same cells, before the trims, took 62.8 CPU-s at 46bab0b, and a run just before this table 73.1 CPU-s, with the schematics at 12.9, 16.5 and 16.5 CPU-s. The extracted cells cost 4.4 to 5.0 times their schematics in each run, and 69.5 CPU-s for the ``irpf`` at k = 2 in the first strips (the third table of the first redraw, below) was run on another kind of processor. The extracted ``irpf`` holds 520 resistors in ``vss`` nets and 433 in the others (716 and 413 in the first strips), and the ``qgen`` 541 and 172. A run of the netlists of 46bab0b with every ``vss`` node merged into one, made outside the product at the same time as its table, took 22.9 and 17.5 CPU-s, 40.4 CPU-s against 62.8 CPU-s, so the ``vss`` network costs about a third of the extracted cells' time. Of the 236 ``vss`` nodes of the extracted ``irpf``, 136 are the terminals of its 68 dummy cmim units, which Magic extracts as devices.

The first redraw
----------------

The first layouts of ``qgen`` and ``irpf`` were clean in DRC, LVS and extraction but failed after it. Wiring added 3 to 11% to every arm and moved the irpf nulls 4 to 8% down, and the two extracted cells cost 460 CPU-s per 300 ns transient with KLU. The cells were redrawn with one rppd per half-arm, dummies that no extraction sees, Metal2 routes doubled on Metal3, shielded node tracks that other routes cross only over a ``vss`` patch, and a floorplan where no live unit faces a unit of another quadrant and another stage. That redraw stacked the tracks and the band in each strip and took the cells to 116,100 µm² (``irpf`` at k = 1) and 67,081 µm² (``qgen``), which the compact strips replaced.

On the first redraw the ``irpf`` at k = 1 rejected 91.1 dB at 44 MHz with its nulls −1.29%, −0.60% and −1.84% from the realized poles, and the ``qgen`` nulls were −0.65%, −0.42% and −1.36%. Taking those netlists apart found the same sources as above, with three findings that still hold:

- A coupling from an input node to an output node of one phase bypasses all three stages. In the first shielded layout, 0.54 fF of it, from an input fan under an output lane, moved the irpf nulls by up to 3%. Every crossing has a ``vss`` patch between the two routes, and in the compact strips node 0 crosses no other node.
- Capacitance between consecutive nodes of one phase lies across a resistor and fills its null.
- A unit facing a unit of the neighbouring quadrant in another stage couples neighbouring phases across stages, which moves nulls. The dummy column and row at the ``qgen`` quadrant edges remove such pairs.

The first table below is the layout before that redraw and the second the redrawn cells, run while another job loaded the machine, so its figures run high. The third is the ``irpf`` at k = 2 in those strips with the unchanged ``qgen``, run on another kind of processor. ``tests/test_timing.py`` compares KLU with the default solver on 10 ns of the extracted ``qgen``, and their outputs differ by about 1e-11 V where the test allows 1e-5 of the largest output.

.. include:: timing_before.rst

.. include:: timing.rst

.. include:: timing_level2.rst
