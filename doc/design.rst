Down-converter design notes
===========================

Polyphase cells
---------------

``qgen`` and ``irpf`` are drawn by one compiler from their sections of the description. Every arm of a stage is a series chain of rppd units (3 µm wide, 2.625 µm long, 249.9 Ω each at the typical corner) and a group of cmim units in parallel (8.11 µm or 12.6 µm square, 99.96 fF or 240.2 fF). The arm of phase k in stage s runs from node k of stage s − 1 to node k of stage s, and its capacitors join node k of stage s − 1 to node k + 1 of stage s (lead) or node k − 1 (lag).

The floorplan has four-fold rotational symmetry about the cell centre, so a quarter turn maps phase k onto phase k + 1 together with all its wiring.

- The capacitors of every phase and stage form one square cmim array in the middle. Phase k owns one quadrant, filled column by column with its stages in order. A ring of dummy units surrounds the array, and spare sites at the end of a quadrant are dummies too. Units of one group are joined by Metal5 and TopMetal1 bridges. Dummies tie both plates to ``vss`` through TopVia1 in the bridge gaps.
- Each side carries the resistors of one phase in a band. Half of every arm sits in an array of units with current along the side, the other half in an array of units with current across it, so every arm has the same mix of orientations. Each array has a dummy at both ends of every row and a dummy row below and above, all tied to ``vss``, with a substrate tap under the frame on each side.
- Bottom plates reach their band on Metal4. Top plates reach the next band on TopMetal2 lanes that run along the dummy ring. Four Metal3 tracks per band carry the stage nodes, and the input and output tracks end in pins at the cell edge.
- The lag cell is the lead cell mirrored about its vertical axis, with phase k renamed −k. Pins of phase k sit on the same side in both cells.

Tests in ``tests/test_polyphase.py`` hold the quarter-turn symmetry of the drawing and the mirror relation between the two senses, and ``tests/test_edge_dummies.py`` runs the edge-dummy check on both cells.

Rules for the parts not built yet
---------------------------------

These rules come from the second review of the plan (``doc/design_review.rst``, S1 to S3) and bind the later cells.

- ``rfbuf``: the collector loads are fed through an sg13_hv device that limits their rise to about 1 µs whatever the slew of ``vddbuf``, and the vce bench ramps ``vddbuf`` in 10 ns as well as in 1 µs. The device's drop must fit the slow_hot headroom windows.
- ``dqdc``: the top cell is extracted with ``parasitics = "rc"`` for every image-rejection run. The wires between ``dqmix`` and ``irpf``, and between ``rfbuf`` and ``dqmix``, are drawn with equal length and via count by phase, and a check reads them from the extracted top cell.
- Verilog-A model: its parameters are the gain, pole shifts and I/Q imbalance fitted to the extracted block at one operating point, and its 1 dB agreement with the transistor-level block is tested at other frequencies and with the planted irpf resistor error.
