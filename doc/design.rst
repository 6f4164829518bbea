Down-converter design notes
===========================

Polyphase cells
---------------

``qgen`` and ``irpf`` are compiled by one cell kind from their sections of the description. The kind builds each cell's circuit, and the layout is drawn from that circuit alone: the half-arm lengths, the unit counts of every stage, the dummy count and the sense (which neighbour each group's top plate reaches) are read from its devices. Every arm of a stage is two rppd devices in series, one for each half, as wide as the section's ``rppd_w_um`` (3 µm in ``irpf``, 1 µm in ``qgen``) and as long as the half-arm needs (11.0 to 22.4 µm in ``irpf``, 1.64 to 7.41 µm in ``qgen``, with their trims), and a group of cmim units in parallel (8.11 µm square for the 99.96 fF units of ``qgen``, 8.89 µm for the 120 fF units of ``irpf``). The description's ``unit_r_ohm`` sets the arm value in whole units, and ``arm_trim`` scales each stage's drawn arm by a few percent so that the extracted nulls land on the poles of those whole units (*Polyphase cells after extraction*). The arm of phase k in stage s runs from node k of stage s − 1 to node k of stage s, and its capacitors join node k of stage s − 1 to node k + 1 of stage s (lead) or node k − 1 (lag).

The floorplan has four-fold rotational symmetry about the cell centre, so a quarter turn maps phase k onto phase k + 1 together with all its wiring.

- The capacitors of every phase and stage form one square cmim array in the middle. Phase k owns one quadrant, filled column by column with its stages in order. A ring of dummy units surrounds the array, and spare sites at the end of a quadrant are dummies too. Units of one group are joined by Metal5 and TopMetal1 bridges. Dummies tie both plates to ``vss`` through TopVia1 in the bridge gaps.
- A live unit must not face a live unit of another quadrant and another stage, because that pair couples neighbouring phases across stages and moves the nulls. When the plain fill would do so (``qgen``), each quadrant grows by one column and one row of dummies along its outer edges.
- Each side of the array carries a strip for one phase, and signoff measures the cell as (a + 2d)², with a the array's width and d the strip depth. From the array outward the strip holds a corridor for the top plate lanes, and then the shielded node tracks and the resistor band side by side, so d is the deeper of the two rather than their sum.
- Stage taps sit in the leftmost columns of the quadrant, so the tracks end short of the middle of the side and leave the rest of the strip to the band. Bottom plates reach their track on Metal4 and then Metal5. Top plates reach the next strip on TopMetal2 lanes that run below the taps and over the dummy ring. The corridor is 7 µm deep and deepens in 0.5 µm steps until the lanes fit.
- Four Metal3 tracks per strip carry the stage nodes, each between ``vss`` shields. A tap or landing that passes another node's track does so on Metal5 under a Metal4 ``vss`` patch or on TopMetal2 over a Metal4 patch, and it drops only to the track of its own node. Even 1 fF from an input track to an output track fills the nulls, because it bypasses every stage. The input and output tracks end in pins at the cell edge.
- The band holds the first halves in array a, with current across the side, and the second halves in array b, with current along it, so every arm has the same mix of orientations. Array b is turned a half, so its exits face the tracks and its first stage lies highest. Tracks 1 to S jog straight into its exits, the deeper tracks further left. Each link between the halves of an arm leaves array a downwards, runs under it, rises in the gap between the arrays and enters array b, the first stage outermost.
- Array a is turned so that its entries face the corridor, and nodes 0 to S − 1 reach them from their tracks by Metal2 rises and corridor routes, node 0 highest and leftmost, so that neither the rises nor the routes cross. Node 0 crosses nothing. Each later rise crosses the tracks of the earlier inner nodes on Metal2, and each link's entry into array b crosses the rises of the outer links on Metal2, narrowed to 0.6 µm there, so the only crossings join inner nodes of one phase. The crossing of the third stage's entry over the first stage's rise still couples two mid nodes that bypass the second stage (design review W1). The corridor routes run 4 µm apart to keep their coupling low, and may reach halfway up the dummy ring.
- Each array row holds a dummy, the live device and a dummy end to end, with a dummy row below and above. The row-end dummies take the kit's shortest body, which keeps array a shallow, and the dummy rows take the longest live body. Dummies keep the live drawing but carry their body on GatPoly, without PolyRes, HeatRes or EXTBlock, so neither KLayout nor Magic extracts them and the simulation carries none. They are tied to ``vss`` with a substrate tap under the frame on each side. A short unit's head pads stop 0.3 µm short of each other.
- The lag cell is the lead cell mirrored about its vertical axis, with phase k renamed −k. Pins of phase k sit on the same side in both cells.

The build writes each cell's ports into its record, and the top cell will be assembled from them.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - where
     - route width
   * - in0 to in3, out0 to out3
     - Metal3
     - a 0.8 µm pin at the cell edge on the node's track, one per pin
     - 3 µm
   * - vss
     - Metal1
     - the tie pad on the lower corner of each array b, four in all
     - 0.72 µm

Tests in ``tests/test_polyphase.py`` hold the quarter-turn symmetry of the drawing, the mirror relation between the two senses and the shields of every band, ``tests/test_registry.py`` holds the drawing to its circuit and the ports to the pins, ``tests/test_cells.py`` holds each record and sense to its own netlist, ``tests/test_edge_dummies.py`` runs the edge-dummy check on both cells, and ``tests/test_ppf_sweep.py`` puts the extracted nulls against the realized poles. The extracted figures are in *Polyphase cells after extraction*.

Rules for the parts not built yet
---------------------------------

These rules bind the later cells. They come from the second to fourth rounds of the design review (S1 to S3, F1 to F5 and A1 to A5), from the buffer finding H2 and from the level study (L1 to L6) of the same table, and they agree with the plan's Layout, Verification, Views and Budgets sections except where the first and the bias rules say otherwise.

- The ``rfbuf`` collector loads are fed through an sg13_hv_pmos header that is held off until a detector sees the bases up, and the vce bench ramps ``vddbuf`` in 10 ns as well as in 1 µs (S1, F1). The detector watches a copy of the base feed (the same RC, loading neither) and not the replica base node, which is stiff and rises with the rail (H2). The plan still names the replica base node. In the *vddbuf ramp studies* at fast_cold, a detector on the replica base node let Vce reach 1.98 V in a 100 ns ramp, and a detector on the copy held it to 1.31 V at a 0.1 ns step and 1.39 V at 5 ps. The margin to 1.5 V must therefore be shown on the drawn cell. The header dropped 43 mV at slow_hot in the same studies, with the tail node at 0.22 V and the base-collector junction 0.17 V reverse-biased.
- ``dqmix`` keeps its 16 switches together as four common-centroid quads. Every switch's RF, LO and IF path is equal to the others under the quad symmetry, and the LO tree has equal length to each gate. Four switch groups at the ``irpf`` corners were dropped, because a path that differs at one corner only costs tens of dB of image rejection while the phase totals stay equal (F2). Inside ``dqmix`` the phase-symmetry check compares switch against switch.
- The first conv run on the extracted ``dqdc`` top cell is timed with ``parasitics = "rc"``, which is kept if it fits the CI budget (F5). Otherwise the top is simulated with "c", and the phase-symmetry check on an "rc" extraction of the top bounds every four-phase net between cells, to 0.3 Ω of series resistance and 1 fF to ``vss`` on the IF nets (S2). The hand analysis sets the RF and LO tolerances the same way. The polyphase cells keep "rc" in their own extraction either way, and the choice and its timing are entered in the design review table. The four IF routes from ``dqmix`` to the ``irpf`` corners have equal length, width, via count and neighbours, with a ``vss`` shield on each side.
- ``irpf`` sits at impedance level k = 2 (arms of 2, 3 and 4 kΩ, 120 fF units) and Cac at 2 pF, as the level study of *Down-converter hand analysis* chose. A nodal solve of the first ``irpf`` (k = 1) fed from 550 Ω into 0.25 pF gives 68.5 dB of image rejection for 1 Ω more on both Q inputs, 58.5 dB for 3 Ω and 38.5 dB for 30 Ω (``tests/test_analysis.py``). At k = 2 the note prints 73.0, 62.9 and 42.6 dB from 550 Ω (Wiring into the irpf), and from the mixer's own source 1 Ω costs less and 1 fF more than at k = 1 (Impedance level of the irpf).
- The planted ``irpf`` fault mis-sizes one whole arm of the first stage in both views (F3). On the first ``irpf`` from 550 Ω the hand analysis puts IRR below 35 dB at all three CI corners, whichever arm carries the error, beyond −28.6% or +38.7% (``tests/test_mismatch.py``). At k = 2 from the mixer's source the boundaries are −18.8% and +23.6%. The fault is −50%, half the units of each half-arm, which leaves at most 24.7 dB at k = 2 (Impedance level of the irpf, ``tests/test_level.py``). The irr row catches it, and its patch waits for the conv bench.
- The input bias (replica node to each RF pin), the mixer bias (each mixer RF node) and the replica feed are rhigh, 1 µm wide. rhigh spans 0.596 to 1.454 times its tt value over the full corner set, and at slow_cold the MIM adds 10%, so sizing a time constant at 1.45 times its tt value alone leaves it 10% long there. Each value is sized for the longest RC over the full set to stay within 85 ns: 10.6 kΩ with 5 pF of Cin and 26.5 kΩ with 2 pF of Cac (84.7 ns at slow_cold). The header's detector senses through a copy of the same rhigh and MIM network.
- The replica's base is fed through 56.4 kΩ of rhigh, which carries the base current of one device and copies the drop that two transistors' base current makes across the input bias and one across the ``qgen`` path. Without it the tail node falls to 0.134 V at slow_hot, 66 mV under its window, and with it the node sits at 0.232 V (Bias resistors in rhigh). The rfbuf bench must show the tail's Vds at slow_hot with this network drawn.
- The block is placed as *Down-converter floorplan* gives it, with each port on the side that note names and the four IF routes drawn to one length.
- The Verilog-A model builds its polyphase parts from the extracted R and C of ``qgen`` and ``irpf``, and only the mixer's gain and I/Q imbalance are fitted, once, at tt and 200 MHz (S3, F4). The 1 dB agreement is tested without refitting at IF 40 and 48 MHz, on one mismatch sample and on the planted-fault copy with the model rebuilt from that copy's extracted values. The image sits about 88 dB below the wanted tone, and the comparison bench sets its tolerances to resolve it within 0.25 dB. A model set from the description alone cannot follow the block, because 2% more capacitance in every middle-stage arm moves the ideal first irpf's rejection at 44 MHz from 90.1 to 77.9 dB (``tests/test_analysis.py``).
