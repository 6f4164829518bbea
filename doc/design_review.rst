Design review
=============

This table lists every finding on the down-converter plan with its severity, its fix and the test or run that covers it. Findings R1 to R11 come from the first review. Three reviewers who had no part in the plan each hunted one kind of failure, and a fourth report confirmed some of their findings and added R11. They worked by reading and hand calculation, and nothing was simulated. S1 to S3 are three cases from a second review, also found by reading. All three hold against the plan. Where a test or run does not exist yet, the table names the later issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With 50% LO phases the tied mixer outputs close a ring of eight switches through the four RF nodes. The buffer load drops to 44 to 181 Ω and the block gain to about −23 dB.
     - blocking
     - 25% non-overlapping LO pulses from a NOR of adjacent divider phases. Ideal conversion gain rises from 2/π to 0.90.
     - Not built yet: the ideal-chain hand analysis (hand-analysis issue), an lochain bench showing no two LO phases above threshold at once at every CI corner (mixer and LO chain issue), the conv bench gain row (assembled-block issue).
     - Fixed in the plan, not built yet.
   * - R2
     - The dissertation's five-stage qgen (66 − j84 Ω per pin at 200 MHz) behind 50 Ω per pin and 10 pF Cin loses 12 dB, not 7 dB, which leaves the block at −9.4 to −9.9 dB at tt.
     - blocking
     - Three-stage qgen at 1, 2 and 4 kΩ (poles 530, 265 and 133 MHz) with 5 pF Cin, −6.3 dB front end. Every hand-analysis gain figure includes the source, Cin, the buffer input and the IF load.
     - Not built yet: the gain-budget test and its ``.ac`` comparison at one frequency (hand-analysis issue), the conv bench gain row (assembled-block issue).
     - Fixed in the plan. The description holds the three-stage qgen. Tests not built yet.
   * - R3
     - At slow_hot the buffer stack leaves the base-collector junction 0.05 V forward at DC and 0.39 V forward at −10 dBm. A base divider at 0.58 · vddbuf puts the tail in triode at tt and slow_hot.
     - blocking
     - I·RL near 0.45 V, base bias from an npn13G2 replica that holds the tail node near 0.25 V, and the headroom windows of the plan (Budgets).
     - Not built yet: the headroom test at every CI corner (hand-analysis issue), the vce bench operating point and an rfbuf bench printing tail Vds and Vbc at slow_hot (buffer issue).
     - Fixed in the plan, not built yet.
   * - R4
     - With a constant-gm bias, I·RL spans 0.43 to 0.89 V over the CI corners. Vce at fast_cold reaches 1.51 to 1.61 V at −10 dBm, while slow_hot headroom needs I·RL of at most 0.31 to 0.44 V.
     - blocking
     - Bias current from an rppd resistor on vddbuf into an hv nMOS diode, mirrored to the tails. I·RL then follows the rail, and there is no zero-current state.
     - Not built yet: the vce bench with both supply ramps, the operating point and the −10 dBm transient at every corner (buffer issue), the Vce window test (hand-analysis issue).
     - Fixed in the plan, not built yet.
   * - R5
     - The plan's example description failed its own loader. 125 Ω and 250 fF units miss the 987 MHz pole by +3.2% or −14%, two irpf poles need prime unit counts, and split arms need an even resistor count.
     - major
     - 250 Ω units with even counts and poles that land exactly (100 fF in qgen, 240 fF in irpf). The loader rejects odd arm counts, and the shipped description must load.
     - ``tests/test_description.py``: the shipped description and each rejected form.
     - Fixed.
   * - R6
     - With no sense key, one compiler gives qgen and irpf the same sequence, so the irpf either passes the image or the product lands at 444 MHz.
     - major
     - A ``sense`` key per section (qgen lead, irpf lag, mirror images) and one convention for the slave divider output as Q_LO.
     - Not built yet: the ideal-chain sense test and the ``.ac`` comparison of each cell's passed sequence (hand-analysis issue), the conv bench IRR row (assembled-block issue).
     - Fixed in the plan. The description holds the sense keys. Tests not built yet.
   * - R7
     - 100 mV peak from 100 Ω is −19.0 dBm, not −20 dBm. The buffer IIP3 referred to the source is +3.5 to +8.8 dBm, not +13 dBm, and the cascade came to +2.2 to +4.2 dBm against the +5 dBm row.
     - major
     - One dBm helper, P = Voc²/(8 · 100 Ω). The plan states the gain plus IIP3 figure of merit and the degeneration that trades one for the other.
     - Not built yet: the dBm helper test pinning −20 dBm to 89.4 mV and the IIP3 extraction test against a known cubic (hand-analysis issue), the iip3 bench row (assembled-block issue).
     - Fixed in the plan, not built yet.
   * - R8
     - ε has independent gain and phase parts, so its tail is Rayleigh. With σ = 0.006 per part, 500 samples all pass 40 dB with only 14% odds.
     - major
     - σ of at most 0.0045 per part (97% odds). A nodal Monte Carlo with 30 µm² rppd arms gives about 58 dB on the worst of 500.
     - Not built yet: the hand-analysis Monte Carlo against the kit's mismatch cards (hand-analysis issue), the irr_mc row with 40 samples in CI and 500 in ``make mc`` (assembled-block issue).
     - Fixed in the plan, not built yet.
   * - R9
     - A resistor at twice its size in the last irpf stage leaves IRR at 48.5 dB or more at the CI corners, and 10% in the first stage still gives 41.5 to 43.5 dB. The planted fault is never caught.
     - major
     - One arm of the first irpf stage is mis-sized in both views by at least 20%, the amount the hand analysis shows takes IRR below 35 dB at all three CI corners.
     - Not built yet: the ``[[fault]]`` entry with ``fails = "spec:irr"`` (assembled-block issue), the sensitivity test that sets its size (hand-analysis issue).
     - Fixed in the plan, not built yet.
   * - R10
     - The Metal5 enclosure of each MIM (Mim.c) and spacing add 21 to 23% per unit, and dummy rings add 275 and 209 sites. The block comes to about 207,000 µm² against the 200,000 µm² row.
     - major
     - The smaller front end (3.6 pF qgen, 10 pF Cin) brings the estimate to about 139,000 µm². Measured cell areas replace the estimate.
     - Signoff's area figures for qgen and irpf in CI, reported in the polyphase area note. The dqdc area row is not built yet (assembled-block issue).
     - Fixed in the plan. Cell areas measured, block area not built yet.
   * - R11
     - The time budget priced the whole block at the cost of its bare core. The core alone takes 24 CPU-s for 350 ns against 20 CPU-s for the block, and about 157 CI transients come to about 54 minutes on two cores. The band bench at 150 MHz was off the 4 MHz grid.
     - blocking
     - The first whole-block bench is timed before anything is built on it (target 30 CPU-s per 300 ns, extracted). Stretch rows run at tt only in CI, the Vce ramps run with the clock stopped, and the band bench moves the LO with the signal in a 500 ns window.
     - Not built yet: a recorded timing of the conv bench and CI wall time on a 2-core machine (assembled-block issue).
     - Fixed in the plan, not built yet.
   * - S1
     - At fast_cold a 100 ns vddbuf ramp to 1.98 V turns the reference and tails on near 0.8 V (40 ns), but the bases, with a time constant up to 85 ns, reach at most 0.66 V by 100 ns. The HBTs stay off, the tails hold the emitters near 0 V and the collectors follow the rail, so Vce is about 1.98 V against 1.5 V. The vce bench ramps only in 1 µs. Found by reading, and nothing was simulated.
     - major
     - The collector loads are fed through an sg13_hv device that limits their rise to about 1 µs at any vddbuf slew, and the vce bench gains a 10 ns vddbuf ramp. The device's drop must still fit the slow_hot headroom windows.
     - Not built yet: the 10 ns ramp in the vce bench (buffer issue).
     - Not built yet. The rule goes into the buffer's description and the case onto the pending list.
   * - S2
     - The plan keeps "c" parasitics on the top cell as a speed lever, which reports no wire resistance. If both Q wires from dqmix to irpf are 100 µm longer than the I wires (0.3 µm wide, about 0.09 Ω/sq), 30 Ω in a path of about 550 Ω source and 1 kΩ filter moves the Q amplitude by about 2%, which by 4/ε² alone limits IRR to 40 dB. The phase-symmetry check reads only the polyphase cells. Found by reading, and nothing was simulated.
     - major
     - dqdc is extracted with "rc" for every image-rejection run, and the wires between cells are checked for equal length by phase. qgen and irpf are already extracted with "rc".
     - Not built yet: the dqdc extraction setting and the wire-length check (assembled-block issue).
     - Not built yet. The rule goes into the description and the case onto the pending list.
   * - S3
     - A Verilog-A model set only from the description cannot match the extracted block's IRR within 1 dB. A one-off calculation of the ideal irpf (three RC stages, poles 55.3, 44.2 and 33.2 MHz, ideal sources, no load) gives a rejected-to-passed ratio at 44 MHz of 3.61e-5 (−88.9 dB), the product of 0.114, 0.00227 and 0.140. With 2% more C in the middle stage it gives 1.22e-4 (−78.3 dB), 10.5 dB less. A nodal solve of the whole cascade gives the same figures. A 0.1% I/Q imbalance alone limits rejection to 66.0 dB by 4/ε². The figures came from ``python3 irpf_ratio.py``, a one-off numpy script that is not in the tree.
     - major
     - The model carries gain, pole-shift and I/Q-imbalance parameters fitted to the extracted block at one operating point, and the 1 dB agreement is tested at other frequencies and with the planted resistor error.
     - Not built yet: the model against the transistor-level block (model issue).
     - Not built yet. The rule goes into the model's description.
