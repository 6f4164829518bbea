Polyphase cell areas
====================

The areas below are signoff's figures ``qgen.area_um2`` and ``irpf.area_um2`` from ``signoff run signoff/dqdc.toml`` (signoff 1.6c) on the cells that ``make`` built from ``designs/dqdc.yaml`` at the commit that added this note. The capacitor array figures are the Metal5 outlines that ``make`` writes into ``build/cells/CELL.json`` (``cap_extent_nm``).

.. list-table::
   :header-rows: 1

   * - cell
     - cell area (µm²)
     - capacitor array (µm²)
     - live MIM (µm²)
     - plan estimate (µm²)
   * - qgen
     - 21,659
     - 6,869 (8 × 8 sites, 36 live)
     - 2,368
     - 8,000 for the capacitors
   * - irpf
     - 74,578
     - 43,595 (14 × 14 sites, 128 live)
     - 20,321
     - 45,000 for the capacitors
   * - both
     - 96,237
     -
     -
     - 53,000 for the capacitors, plus a share of the 10,000 for all resistors

How the measured figures compare with the plan:

- The irpf capacitor array, ring of dummies included, lands within 3% of the plan's 45,000 µm² (design review R10). Its 240 fF units sit at a 15 µm pitch, so the array is 2.15 times its live MIM area.
- The qgen array is smaller than the plan's 8,000 µm², because its 100 fF units need only a 10.51 µm pitch and one ring around 6 × 6 live sites.
- The resistor bands cost more than the plan allowed. Each side carries a channel of four Metal3 tracks and two rppd arrays of five rows (three live rows and a dummy row on each side), 32 µm deep in all. Around the irpf this adds 31,000 µm², around the qgen 14,800 µm², against the plan's 10,000 µm² for every resistor of the block.

The two cells take 96,000 µm² of the 200,000 µm² area row, which leaves about 104,000 µm² for Cin and Cac (26 pF with their rings), the mixers, the LO chain, the buffer and the routing of the top cell. The plan's estimate for those parts is about 76,000 µm². If the top cell does not close, the first lever is the band depth: the two arrays of a band can be stacked under one channel instead of placed side by side, and the qgen arrays can fold their eight-unit rows into two rows of four.
