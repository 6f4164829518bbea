Design review
=============

This table lists every finding on the down-converter plan with its severity, its fix and the test or run that covers it. Where a test or run does not exist yet, the table names the later issue that builds it. The findings were made in these ways:

- R1 to R11 by reading the plan for one kind of failure at a time (ordinary operation, limits and mode changes, budgets) and working each case by calculation, with nodal solves of the RC networks and the kit's VBIC and mismatch cards. A second reading for ordinary operation found four of them again and added the band-bench part of R11. Nothing was simulated.
- S1 to S3 by reading the plan and the specification. Each case was then shown by the shortest simulation or nodal solve that holds it, S1 by the *vddbuf ramp studies* and S2 and S3 by nodal solves in ``tests/test_analysis.py``.
- F1 to F5 by reading the plan as changed after the first cells were extracted, and working cases by calculation and small ngspice runs.
- H1 to H4 by the hand analysis of the whole chain (*Down-converter hand analysis*) and the *vddbuf ramp studies*.
- P1 to P7 by extracting the first polyphase layouts and measuring their repair, with the figures of *Polyphase cells after extraction*.
- G1 to G7 by reading the repair and running short cases on it.
- C1 to C5 by reading the compiler of the polyphase cells, running the build on descriptions the tests did not cover, and a probe of 14 single-line changes to the product code (seed 20261220).
- K1 to K18 by a separate review of the registry change, which read the change against the plan, ran the build on 57 descriptions of its own, registered a second kind in a copy, and probed 14 single-line changes (seed 20261221). DRC and LVS were not part of that review.
- A1 to A5 by a separate review of the plan's area budget, which worked its cases with short calculations and a small nodal solve. Each is now held by the level study, the bias analysis or the floorplan note.
- L1 to L7 by the impedance-level study and its second simulations in ngspice (``tests/test_level_spice.py``, ``tests/test_parasitics.py``).
- B1 to B7 by the compact redraw of the polyphase strips, its extractions, nodal solves with the extracted capacitance tables and the description variants.
- W1 to W6 by a separate review of the compact redraw, which read the change against the plan, built and extracted it and its parent, ran the sweep, the nodal solver and the transient timing, and put 18 of 30 probe descriptions through signoff's DRC and LVS. It did not run DRC or LVS on the parent's builds, nor a trim or corner run of its W1 fix.
- T1 to T6 by a separate review of the arm trims, which built, extracted and swept the shipped cells and three wrong trims, swept the extractions at the kit's wcs and bcs passive corners with a copy of the sweep deck, rendered the hand-analysis note with and without the trims, ran signoff's faults at three commits and tried 13 bad trim inputs on the loader.
- N1 to N5 by following the README as a new user would on a clean clone, and a probe of 16 single-line changes (seed 731221) that left one mutant crashing pytest. The crash was found again by cutting every ``range`` of the drawing code and the edge-dummy check by one: one of the 52 changes (the rows of a via array) crashed, and the same cut of the columns crashed in one run of three.
- V1 to V6 by a separate review of the level change, which read it against the plan and worked its cases with the project's own modules, nodal solves and two ngspice runs. The rhigh drawing, the loader cases, the replica loop's stability and the simulation cost of the new irpf were not part of that review.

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
     - ``tests/test_analysis.py``: the ideal 25% commutator converts with 0.90 and a stiff time-domain run reproduces it, and tied outputs under a 50% LO lose more than 15 dB in the time-domain chain (20.7 dB at tt in *Down-converter hand analysis*, Ideal chain). Not built yet: the lochain overlap bench (mixer and LO chain issue) and the conv gain row (assembled-block issue).
     - Fixed in the plan. Hand analysis in CI; benches not built yet.
   * - R2
     - The dissertation's five-stage qgen (66 − j84 Ω per pin at 200 MHz) behind 50 Ω per pin and 10 pF Cin loses 12 dB, not 7 dB, which leaves the block at −9.4 to −9.9 dB at tt.
     - blocking
     - Three-stage qgen at 1, 2 and 4 kΩ (poles 530, 265 and 133 MHz) with 5 pF Cin, −6.3 dB front end. Every hand-analysis gain figure includes the source, Cin, the buffer input and the IF load.
     - ``tests/test_budget.py``: the gain budget starts from the source with Cin (removing the source moves the front end by 0.35 dB, Cin by 1.56 dB), and the front end agrees with an ngspice ``.ac`` run of the qgen schematic. ``tests/test_ppf_ac.py`` compares each cell's sequence gains with ngspice. Not built yet: the conv gain row (assembled-block issue).
     - Fixed. The budget gives −3.4 dB at tt and −4.5 dB at slow_hot (*Down-converter hand analysis*, Budgets) against the −8 dB row.
   * - R3
     - At slow_hot the buffer stack leaves the base-collector junction 0.05 V forward at DC and 0.39 V forward at −10 dBm. A base divider at 0.58 · vddbuf puts the tail in triode at tt and slow_hot.
     - blocking
     - I·RL near 0.45 V, base bias from an npn13G2 replica that holds the tail node near 0.25 V, and the headroom windows of the plan (Budgets).
     - ``tests/test_budget.py``: the slow_hot windows (tail Vds +0.234 V, base-collector −0.125 V at DC and +0.088 V at the −10 dBm peak), each with a description change just inside and just past it. Not built yet: the rfbuf bench and the vce bench operating point (buffer issue).
     - Fixed in the plan and the description. Hand analysis in CI; benches not built yet.
   * - R4
     - With a constant-gm bias, I·RL spans 0.43 to 0.89 V over the CI corners. Vce at fast_cold reaches 1.51 to 1.61 V at −10 dBm, while slow_hot headroom needs I·RL of at most 0.31 to 0.44 V.
     - blocking
     - Bias current from an rppd resistor on vddbuf into an hv nMOS diode, mirrored to the tails. I·RL then follows the rail, and there is no zero-current state.
     - ``tests/test_budget.py``: Vce at fast_cold at the −10 dBm peak (1.14 V) and with no collector current (1.32 V), each with a description change just past it. Not built yet: the vce bench with both ramps at every corner (buffer issue).
     - Fixed in the plan and the description. Hand analysis in CI; bench not built yet.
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
     - ``tests/test_analysis.py``: the time-domain chain passes the wanted tone and rejects the image, an irpf of the wrong sense passes the image and a qgen of the wrong sense loses more than 30 dB of gain (85.9 dB, −71.7 dB and 37.8 dB in *Down-converter hand analysis*, Ideal chain). ``tests/test_ppf_ac.py`` checks each cell's passed sequence in ngspice and that a deck run with the wrong sense is caught. Not built yet: the conv IRR row (assembled-block issue).
     - Fixed. Hand analysis and ac bench in CI; conv row not built yet.
   * - R7
     - 100 mV peak from 100 Ω is −19.0 dBm, not −20 dBm. The buffer IIP3 referred to the source is +3.5 to +8.8 dBm, not +13 dBm, and the cascade came to +2.2 to +4.2 dBm against the +5 dBm row.
     - major
     - One dBm helper, P = Voc²/(8 · 100 Ω). The plan states the gain plus IIP3 figure of merit and the degeneration that trades one for the other.
     - ``tests/test_analysis.py``: the dBm helper gives 89.4 mV at −20 dBm, and 100 mV is −19.0 dBm. ``tests/test_budget.py`` compares the switch intercept with an ngspice two-tone run. Not built yet: the IIP3 extraction against a known cubic and the iip3 row (assembled-block issue).
     - Fixed. The budget closes the IIP3 row at +5.29 dBm at slow_hot only with 110 Ω of degeneration (H1).
   * - R8
     - ε has independent gain and phase parts, so its tail is Rayleigh. With σ = 0.006 per part, 500 samples all pass 40 dB with only 14% odds.
     - major
     - σ of at most 0.0045 per part (97% odds). A nodal Monte Carlo with 30 µm² rppd arms gives about 58 dB on the worst of 500.
     - ``tests/test_mismatch.py``: the Rayleigh odds (σ 0.006 gives 14.4% for 500 samples at 40 dB, σ 0.0045 gives 97.5%), the kit's mismatch cards against an ngspice draw, and a seeded nodal Monte Carlo of 150 samples of the irpf within its predicted spread. *Down-converter hand analysis* gives the worst of 500 at 60.75 dB (seed 1). Not built yet: the irr_mc row (assembled-block issue).
     - Fixed. Budget closes with the kit's cards (H3).
   * - R9
     - A resistor at twice its size in the last irpf stage leaves IRR at 48.5 dB or more at the CI corners, and 10% in the first stage still gives 41.5 to 43.5 dB. The planted fault is never caught.
     - major
     - One whole arm of the first irpf stage is mis-sized in both views, by an amount the hand analysis shows takes IRR below 35 dB at all three CI corners (F3).
     - ``tests/test_mismatch.py``: one first-stage arm needs −28.6% or +38.7% to fall below 35 dB at all three CI corners, ±20% leaves 37.4 to 39.6 dB on arm 0, and the chosen −50% stays under 30 dB on every arm (28.0 to 29.0 dB in *Down-converter hand analysis*). Not built yet: the ``[[fault]]`` patch with ``fails = "spec:irr"`` (assembled-block issue).
     - Fixed in the analysis. The fault size is −50% (the arm at two units). Patch not built yet.
   * - R10
     - The Metal5 enclosure of each MIM (Mim.c) and spacing add 21 to 23% per unit, and dummy rings add 275 and 209 sites. The block comes to about 207,000 µm² against the 200,000 µm² row.
     - major
     - The smaller front end (3.6 pF qgen, 10 pF Cin) brings the estimate to about 139,000 µm². Measured cell areas replace the estimate.
     - Signoff's area figures for qgen and irpf in CI, reported in *Polyphase cells after extraction* (Cell areas). The dqdc area row is not built yet (assembled-block issue).
     - Fixed in the plan. Cell areas measured, block area not built yet.
   * - R11
     - The time budget priced the whole block at the cost of its bare core. The core alone takes 24 CPU-s for 350 ns against 20 CPU-s for the block, and about 157 CI transients come to about 54 minutes on two cores. The band bench at 150 MHz was off the 4 MHz grid.
     - blocking
     - The first whole-block bench is timed before anything is built on it (target 30 CPU-s per 300 ns, extracted). Stretch rows run at tt only in CI, the Vce ramps run with the clock stopped, and the band bench moves the LO with the signal in a 500 ns window.
     - Not built yet: a recorded timing of the conv bench and CI wall time on a 2-core machine (assembled-block issue).
     - Fixed in the plan, not built yet.
   * - S1
     - At fast_cold a 100 ns vddbuf ramp to 1.98 V turns the reference and tails on early, but the bases, with a time constant up to 85 ns, lag. The HBTs stay off, the tails hold the emitters near 0 V and the collectors follow the rail. The *vddbuf ramp studies* of one buffer half show it. Vce reaches 1.98 V in the 100 ns and the 10 ns ramp, with the bases at 0.52 V at the end of the 100 ns ramp, and 1.12 V in a 1 µs ramp.
     - major
     - The collector loads are fed through an hv pMOS header held off until the bases are up, and the vce bench ramps vddbuf in 10 ns as well as 1 µs (F1). A detector on the replica base node does not serve (H2).
     - The study decks in ``benches/studies/`` (run outside CI). Not built yet: the 10 ns ramp in the vce bench (buffer issue).
     - Still open. The rule is in the design notes and the vce row stays on the pending list.
   * - S2
     - With "c" parasitics on the top cell, unequal wiring resistance on the IF nets is not seen. A nodal solve of the irpf fed from 550 Ω into 0.25 pF gives 38.5 dB of image rejection with 30 Ω more on both Q inputs (100 µm of 0.3 µm Metal2), 58.5 dB with 3 Ω and 68.5 dB with 1 Ω, against 90.1 dB clean.
     - major
     - The top cell is extracted with "rc" if the timed conv run fits the budget, and the phase-symmetry check on an "rc" extraction of the top bounds every four-phase net between cells (F5). The four IF routes are drawn equal and shielded (F2).
     - ``tests/test_analysis.py`` (the nodal cases). ``sonnet_quad/checks/phase_symmetry.py`` runs on the polyphase cells. Not built yet: the check on the top cell and the timed conv run (assembled-block issue).
     - Still open. The irr row stays on the pending list.
   * - S3
     - A Verilog-A model set from the description alone cannot match the extracted block's IRR within 1 dB. The ideal irpf rejects the image sequence at 44 MHz by 90.1 dB, and 2% more capacitance in every middle-stage arm gives 77.9 dB, 12.2 dB less. A 0.1% I/Q imbalance alone limits rejection to 66.0 dB by 4/ε².
     - major
     - The polyphase parts of the model come from the extracted R and C, and only the mixer's gain and I/Q imbalance are fitted (F4).
     - ``tests/test_analysis.py`` (``test_two_percent_more_capacitance_in_the_middle_stage_moves_rejection_by_10_db``) makes the 90.1 dB and the 12.2 dB shift to 77.9 dB. ``test_a_tenth_of_a_percent_imbalance_alone_limits_rejection_to_66_db`` in the same file makes the 66.0 dB from 4/ε² at ε = 0.001. Not built yet: the model comparison bench (model issue).
     - Still open. The rule is in the design notes.
   * - F1
     - No fixed series device meets both the supply-slew rule and the slow_hot headroom. A follower that drops 0.48 V at no current drops 0.8 to 0.94 V at 0.7 mA at slow_hot and forward-biases the base-collector junction by 0.7 V.
     - critical
     - An hv pMOS header on the collector loads, held off until the bases are up. The buffer studies measured a 43 mV drop at slow_hot with the tail node at 0.22 V. The budget sizes the header at 1000/0.45 µm for 33 to 42 mV.
     - ``tests/test_budget.py`` (the slow_hot windows, whose operating point includes the header drop). Not built yet: the vce bench with the 10 ns ramp and the rfbuf bench (buffer issue).
     - Fixed in the plan. Bench not built yet.
   * - F2
     - With the 16 switches split into four groups at the irpf corners, a path that differs at one corner (9 Ω on the RF branches, or the LO 2 ps late) costs 54.7 or 62.3 dB while the phase totals stay equal.
     - major
     - The switches stay together in ``dqmix``, the four IF routes are matched and shielded, and the check compares switch against switch inside ``dqmix``.
     - Not built yet: the phase-symmetry check on ``dqmix`` and on the top cell (mixer and assembled-block issues).
     - Fixed in the plan, not built yet.
   * - F3
     - The planted irpf fault was sized too small. A whole first-stage arm at ±20% leaves 37.0 to 39.9 dB over the CI corners and arms (hand analysis, 550 Ω drive), and one unit at +20% leaves 48.5 to 52.8 dB.
     - major
     - One whole first-stage arm at −50% (two 250 Ω units), which the hand analysis puts at 28.0 to 29.0 dB at all three CI corners, more than 6 dB under 35 dB.
     - ``tests/test_mismatch.py`` (the boundaries −28.6% and +38.7% and the chosen size). Not built yet: the fault patch (assembled-block issue).
     - Fixed in the analysis. Patch not built yet.
   * - F4
     - A model fitted at one point misses the planted fault by about 49 dB, and refitted on the faulted copy the test is circular.
     - major
     - Polyphase parts from the extracted R and C, mixer gain and I/Q imbalance fitted once, agreement tested at other IF frequencies, on a mismatch sample and on the faulted copy.
     - Not built yet: the model comparison bench (model issue).
     - Fixed in the plan, not built yet.
   * - F5
     - "rc" extraction keeps every device terminal as a node, about 700 in the polyphase cells alone, and may break the CI time budget on the top cell.
     - major
     - The first conv run on the extracted top is timed with "rc". If it does not fit, "c" is used with the phase-symmetry check on an "rc" extraction of the top.
     - Not built yet: the timed conv run and the top-cell check (assembled-block issue).
     - Fixed in the plan, not built yet.
   * - H1
     - With the plan's 80 Ω of emitter degeneration the budget gives +3.02 dBm of IIP3 at slow_hot against the +5 dBm row, because I·RL falls to 0.37 V at 1.62 V. The buffer term sets it.
     - major
     - 110 Ω of degeneration in the description. The budget then closes every row: IIP3 +5.29 dBm and gain −4.49 dB at slow_hot. The margins are thin, 0.29 dB on IIP3 and 7 mV on the base-collector junction at DC at fast_cold, so the buffer issue must confirm them in simulation.
     - ``tests/test_budget.py`` (the shipped description closes; 80 Ω misses IIP3 at slow_hot). Not built yet: the iip3 bench (assembled-block issue).
     - Fixed in the description. Margins thin.
   * - H2
     - The header's detector on the replica base node fires while the buffer bases are still at 0.7 to 0.8 V, because that node is stiff and rises with the rail. In the buffer study Vce still reaches 1.98 V in a 100 ns ramp and 1.94 V in a 10 ns ramp at fast_cold.
     - major
     - The detector watches a copy of the base feed (the same RC, loading neither), which held Vce to 1.31 V in both ramps. That figure moved to 1.39 V at a 5 ps step, so the margin must be shown on the drawn cell.
     - The study decks in ``benches/studies/`` (run outside CI). Not built yet: the vce bench on the rfbuf cell (buffer issue).
     - Still open. The rule is in the design notes.
   * - H3
     - The irpf's gain and phase errors under mismatch are correlated by 0.93, because every first-stage resistor error acts through one combination of the four arms. The irpf alone therefore has a near Gaussian tail, not the Rayleigh tail the plan assumed.
     - minor
     - None needed. The seeded Monte Carlo gives a worst of 60.75 dB on 500 samples (seed 1) and the budget closes. The Rayleigh form is kept for the whole block, where the mixer adds independent errors.
     - ``tests/test_mismatch.py``.
     - No change.
   * - H4
     - The plan's gain budget puts Cac at −0.5 dB and base-current shifts at a few mV. The irpf input is capacitive (551 − 570j Ω at 44 MHz), so 4 pF in series costs 1.2 to 1.6 dB, and base current moves the bias by 43 mV at tt and 104 mV at slow_hot.
     - minor
     - The budget counts both. A replica base resistor copies the base-current drop onto the replica. The gain still closes with 3.5 dB to spare at slow_hot.
     - ``tests/test_budget.py``.
     - Fixed in the analysis.
   * - P1
     - Wiring added 25 to 64 Ω to every node of the first polyphase layouts on 0.31 µm Metal2, 3 to 11% of each arm. The extracted irpf nulls sat 4 to 8% low and its image rejection at 44 MHz fell from 89 dB to 68.3 dB with ideal sources.
     - blocking
     - One rppd per half-arm, Metal2 routes doubled on Metal3, filled vias, and a band placed under the taps and landings it serves. Each arm end now sees 6 to 8 Ω to its capacitor group.
     - ``tests/test_ppf_sweep.py`` (each extracted null within 1% of its realized pole, and irpf rejection at 44 MHz of at least 80 dB from 550 Ω into 0.25 pF), ``python3 -m sonnet_quad.sweep``.
     - Rejection met, 91.1 dB. Three of the six nulls are 1.29 to 1.84% low, listed misses.
   * - P2
     - The two extracted cells held 640 rppd devices, 456 of them dummies, and took 460 CPU-s per 300 ns transient with KLU as the repair issue measured them (684 CPU-s here on a loaded machine), against about 40 CPU-s that the CI budget leaves them.
     - blocking
     - Dummies drawn on GatPoly without the rppd markers, which no extraction sees, one device per half-arm, and KLU for every bench through signoff's ``[spice] options``.
     - ``python3 -m sonnet_quad.timing`` (tables in *Polyphase cells after extraction*), ``tests/test_timing.py`` (log parser, and KLU against the default solver on the extracted qgen).
     - Reduced to 89.3 CPU-s (*Polyphase cells after extraction*, Transient cost). The target is missed, and the ``vss`` network and the small pieces of signal wire in the extraction are the next cut (G5).
   * - P3
     - Coupling that bypasses stages fills and moves the nulls. 0.54 fF from the input to the output of one phase, where an input fan ran under an output lane, moved the irpf nulls by up to 3%. Unshielded tracks and crossings held up to 32 fF between consecutive nodes of one phase.
     - blocking
     - Shields between the tracks, a ``vss`` patch under or over every crossing of another node's track, routes that rise or drop only at their own track, and a band kept clear of foreign taps and landings.
     - ``tests/test_ppf_sweep.py`` on the extracted cells.
     - Reduced. 0.29 fF (irpf) and 0.19 fF (qgen) from each input to the output of its own phase remain, and alone they move the irpf nulls by up to 1.5% (G3). 1.0 fF (qgen) and 1.45 fF (irpf) between the first-stage node and the neighbouring phase's output remain as well.
   * - P4
     - A unit facing a unit of the neighbouring quadrant in another stage couples neighbouring phases across stages. The plain ``qgen`` fill put its third stage against the next quadrant's first.
     - major
     - A dummy column and row along the outer edges of each quadrant when the plain fill would face other stages.
     - ``tests/test_polyphase.py`` (no such pair in either cell, the plain qgen fill has one, and a hand-made case each way).
     - Fixed.
   * - P5
     - The shields and patches load every node. The extracted qgen passes the wanted sequence with −6.15 dB at 200 MHz against −4.41 dB drawn, and the irpf loses 0.39 dB. The hand budget (*Down-converter hand analysis*) has drawn values only and closes the gain row at slow_hot with 3.51 dB to spare. With the extracted capacitance of both cells added, the margin falls to 1.27 dB (G4).
     - major
     - None yet. The budget must take the extracted sequence gains, and the qgen shields and patches can shrink where the nulls allow.
     - ``tests/test_ppf_ac.py`` (the extracted passed-gain comparisons stand as listed misses with these figures).
     - Open.
   * - P6
     - On the extracted irpf, phase 0 has 0.014 to 0.019 Ω less than the other three phases on eleven paths between its first and third capacitor groups and their tracks, over the 0.01 Ω tolerance of the phase-symmetry check. The four quadrants are drawn by one function through a quarter turn.
     - minor
     - None. The difference is 1.9e-5 of a 1 kΩ arm, far below any rejection figure, and was not traced into the extraction.
     - ``tests/test_phase_symmetry.py`` (listed misses on irpf, qgen passes).
     - Open.
   * - P7
     - The repaired cells take 116,100 µm² (irpf) and 67,081 µm² (qgen), 183,181 µm² together against 96,237 µm² before, which leaves 17,000 µm² of the 200,000 µm² area row for the rest of the block.
     - blocking for the area row
     - Not yet. The levers are the empty corners of each cell, folding the longest qgen half-arms, and narrower shields and patches.
     - signoff's area figures (*Polyphase cells after extraction*, Cell areas). The area row stays on the pending list until the top cell exists.
     - Open.
   * - G1
     - When the top plate lanes are packed at the closest spacing, a ``vss`` patch under one lane touches the landing stack of the next. An irpf with a fourth stage then built without error and shorted every internal node to ``vss``, and a qgen of 50 fF units the same way. The shipped cells had 1.3 µm to spare.
     - major
     - Lanes keep at least 3 µm apart, enough for a landing and the patch beside it. A description that no longer fits fails in one line naming the file.
     - ``tests/test_polyphase.py``: a connectivity probe finds no live resistor head on ``vss`` in either cell or in the four-stage irpf (it finds 24 at the old spacing), sees a head joined to the frame on purpose, and the 50 fF qgen fails in one line.
     - Fixed.
   * - G2
     - A qgen with one or two capacitors per stage, or with five stages, stops with "no free tap column" from the floorplan, with a traceback.
     - major
     - The build fails in one line naming the file for every description the compiler cannot draw, and the loader now runs the floorplan, so a tap-column failure names the file and the ``stages`` key (C3).
     - ``tests/test_description.py`` (the one-capacitor qgen, a shared tap column, 1000 stages) and ``tests/test_polyphase.py`` (the 50 fF qgen, which still fails only in the drawing).
     - Fixed.
   * - G3
     - The extraction still holds 0.29 fF between in(k) and out(k) of irpf and 0.19 fF in qgen. A nodal solve of the drawn irpf with only that capacitor added moves its nulls by −0.93%, +1.48% and −0.53% and leaves 76.9 dB at 44 MHz, so this coupling alone spends the 1% budget of the nulls. Lanes held 3 µm inside the dummy ring cut it to 0.18 fF but cost DRC and moved other nulls further.
     - major
     - Not found yet. The candidates are the fringe around the crossing patches and the lanes beside the first-stage plates. In the compact strips node 0 crosses no other node, and the coupling is 0.22 fF in ``irpf`` and 0.13 fF in ``qgen``.
     - ``tests/test_ppf_sweep.py`` (listed misses).
     - Open.
   * - G4
     - ``analysis.budget`` with the extracted node and ``vss`` capacitance of both cells added gives −6.73 dB of gain at slow_hot, 1.27 dB from the −8 dB row, and IIP3 +7.16 dBm, against −4.49 dB and +5.29 dBm on drawn values.
     - major
     - The budget should read each cell's network from the extraction when it exists and say which view it used.
     - The budget and the level study now take the first extraction's per-node table (``sonnet_quad/analysis/parasitics.py``) and say so. The 1.27 dB came from the capacitance to ``vss`` alone (L1).
     - Fixed, with L1 and L2.
   * - G5
     - With KLU the extracted cells take 162 CPU-s per 300 ns together, 83 CPU-s with every ``vss`` node merged, and 46 CPU-s with wiring resistors under 0.5 Ω shorted and capacitors under 0.01 fF dropped as well, which keeps the nulls within 0.04% and the rejection within 0.4 dB. Merging ``vss`` alone does not reach 40 CPU-s.
     - blocking for the CI budget
     - The layout must yield fewer pieces, ``vss`` as a few wide plates with few ties and fewer small pieces of signal wire, because signoff's extraction is not post-processed.
     - ``python3 -m sonnet_quad.timing`` (*Polyphase cells after extraction*, Transient cost). The compact cells take 62.8 to 81.9 CPU-s with KLU as the machine's speed moves, and 40.4 CPU-s with every ``vss`` node merged in the 62.8 CPU-s run (B5).
     - Open.
   * - G6
     - Magic's 0.014 to 0.019 Ω difference on irpf phase 0 (P6) is above the 0.01 Ω tolerance, so the phase-symmetry check cannot pass the clean irpf and its mutation cases there stand as misses. The turned copies of the GDS are identical layer by layer. The ``--order`` help implied that the direction round the ring mattered, but both directions compare the same pairs.
     - major, for the guard
     - The tolerance stays, because a gate is not eased. The help text now says both directions compare the same pairs. The qgen cases and the hand-written ring cover the check's limits.
     - ``tests/test_phase_symmetry.py`` (including the resistance limit on the hand-written ring).
     - Open.
   * - G7
     - At the three CI corners the extracted irpf rejects the image at 44 MHz by 91.1 dB (tt), 72.5 dB (slow_hot) and 60.1 dB (fast_cold), against 90.1, 70.0 and 61.9 dB drawn. A nodal model of the extracted netlist matches the sweep. The null misses split roughly into wiring resistance (−0.9%, −1.5%, −1.0%), the ``postsim`` model (+0.6%, +0.4%, +0.3%), capacitance in parallel with each group (about −0.6%) and G3.
     - minor
     - All of these are the same in the four phases, so each stage's half-arm length could absorb them, trimmed from the extracted netlist on the 5 nm grid.
     - ``tests/test_ppf_sweep.py``.
     - Open.
   * - C1
     - The layout recomputed the half-arms, the floorplan, the dummy counts and the sense from the description instead of reading them from the circuit, and the loader kept its own realized-pole formula beside the compiler's. Only LVS kept the two views in step, and a change to one side alone could pass every test.
     - major
     - Each cell kind is one module in ``compiler/`` that gives its circuit, draws the layout from that circuit's devices and returns its ports and record. One function computes the realized poles from the circuit, and the loader judges the asked poles against it. The registry lists the kinds, and the loader, the build, the netlister and the edge-dummy check iterate it.
     - ``tests/test_registry.py``: the drawing places lengths changed in the circuit alone, refuses a circuit whose phases differ or that lacks a dummy, takes its sense from the capacitor nets, and a stub kind added with one line is loaded, netlisted, drawn and recorded. A scratch layer-by-layer XOR, run outside the project, found the GDS of both cells unchanged from the build at ff93285 apart from the new ``vss`` pin boxes.
     - Fixed.
   * - C2
     - ``build/cells/CELL.json`` was compared only with the asked poles within 2%, so a record holding the asked poles instead of the realized ones passed every test. The probe's only other survivor inverted the sense of both views together, which LVS cannot see, and the tests held the sense only against the code's own rule.
     - major
     - The record is compared with the poles of its own netlist within 0.001 MHz, and the sense with a nodal solve of the netlist's ideal network against the architecture's words (qgen passes Q leading I, irpf the opposite). Both are planted faults.
     - ``tests/test_cells.py`` (``make check-cells``) and the ``[[fault]]`` entries ``record_asked_poles`` and ``sense_swapped``. The solve gives 37.8 dB of rejection for qgen at 200 MHz and 90.2 dB for irpf at 44 MHz, and the asked poles sit 66 to 435 times the tolerance from the realized ones.
     - Fixed.
   * - C3
     - Descriptions that load and then fail late: 1000 stages ran 143 s into the compiler, ``unit_r_ohm`` of 1e-30 or 20 Ω failed in the kit module, a qgen of one capacitor per stage failed in the floorplan, and a YAML alias bomb as ``unit_r_ohm`` ran out of memory printing its value. A unit capacitor of 1e-30 fF, a pole of 1e-6 MHz or an arm of 1 GΩ reached the compiler as well.
     - major
     - The polyphase kind checks a unit resistor against the kit's shortest rppd body, a unit capacitor against the kit's MIM width and area, a half-arm against the longest rppd, at most 4096 units a quadrant (before rounding), and runs the floorplan. Messages quote a value only to its first levels and items. Each failure names the file and the key, and the build writes nothing.
     - ``tests/test_description.py``: one case file for each, each also through the build's command line, the unit limits a grid step either side, 4096 units either side, and the build without the kit.
     - Fixed.
   * - C4
     - An arm of one unit resistor had no case. The odd-count rule refuses it, but a change that skipped counts of one would build an open arm and pass every test.
     - minor
     - A case of its own.
     - ``tests/test_description.py`` (``one_unit_arm.yaml``).
     - Fixed.
   * - C5
     - Via cuts, enclosures, minimum widths, the grid, the MIM plate margin and the rppd implant outline were typed into the layout code.
     - minor
     - The via and width rules and the grid are read from the technology file of the kit's PCell library, and the plate margin and implant outline from the PCells as drawn. The Via1 to Via4 cuts keep 10 nm more than the end-cap enclosure on every side, as before.
     - The scratch XOR of C1, and DRC and LVS of both cells in CI.
     - Fixed.
   * - K1
     - A kind registered with the section ``mixer`` was silently replaced by the loader's fixed chain section of that name, and the build then stopped with an ``AttributeError``. Two kinds giving one section were not refused either.
     - major
     - The registry refuses a section given by two kinds and a kind missing any of its parts, and the loader refuses a kind's section that is also a chain section.
     - ``tests/test_registry.py`` (a second kind of the same section, a kind taking ``mixer``, a kind without ``record``).
     - Fixed.
   * - K2
     - With a second kind really registered in a copy, 95 of 376 fast tests failed, 86 of them because every registered section was required and the description cases lack it, and two because each kind wrote its own port format.
     - major
     - A kind says whether its sections are optional (``OPTIONAL``), and the build writes the ports of every cell itself. Rerun in a copy with the stub kind as a real module, one registry line and a ``stub`` section in the shipped description: 409 passed, and the 3 failures were the registry test that holds ``signoff/dqdc.toml`` and the extract target to the registry (the new cell needs its ``[[cell]]`` entry and its place in ``make extract``) and the two stub tests, which add the same kind a second time.
     - ``tests/test_registry.py`` (an optional kind leaves descriptions without it alone).
     - Fixed. A new cell also needs its signoff entry and extract name, which a test holds in step.
   * - K3
     - The netlister added ``u`` only to parameters named ``w`` and ``l``, so a device whose lengths go by other names would have been written in metres without an error.
     - minor
     - Each kind gives every parameter of its devices with the suffix it takes, and a parameter outside that form is refused.
     - ``tests/test_registry.py`` (a parameter outside the form).
     - Fixed.
   * - K4
     - Each kind wrote its own ``ports`` record, so the top assembler and the LEF writer had no fixed format to read.
     - minor
     - The build writes every cell's ports in one form: name, layer, box and width in nm.
     - ``tests/test_registry.py``.
     - Fixed.
   * - K5
     - A value nested 300 brackets deep ended in a ``RecursionError`` traceback of 213 kB.
     - major
     - The loader reports values nested too deep in one line.
     - ``tests/test_description.py`` (``deep_nesting.yaml``).
     - Fixed.
   * - K6
     - Descriptions that load but cannot be drawn (a two-stage qgen, four equal stages, ``unit_r_ohm`` of 2000 Ω) fail with a message that names the cell but no key. Units of 3 to 6 fF failed in a via fill that named neither.
     - major
     - Units too small for their taps are refused at load (K7). The other failures name the file and the cell in one line and write nothing, and the band and lane fitting stays in the drawing, so no key is named.
     - ``tests/test_description.py`` (two such cases in one line).
     - Open for the key.
   * - K7
     - Units of 7 to 35 fF built with TopVia2 cuts outside the top plate, because the 6 µm pad was wider than the plate. A 73 µm unit built a Metal4 tap wider than the kit's 30 µm slit limit.
     - major
     - The top pad shrinks to the plate, the bottom plate tap stays under the slit limit, and the loader refuses units narrower than one tap cut of each plate needs (2.32 µm, 8.4 fF). Scratch signoff runs, outside CI, found DRC and LVS clean for qgen of 10 and 20 fF units and for a lead-sense qgen. The 8000 fF qgen still fails the kit's recommended total MIM area per chip, which the loader does not bound.
     - ``tests/test_description.py`` (the tapped limit worked from the via rules, and a step either side).
     - Fixed, except the chip's MIM area.
   * - K8
     - An integer of 5000 digits failed with a plain ``ValueError`` and no line.
     - minor
     - The loader reads integers itself and reports the line and column.
     - ``tests/test_description.py`` (``huge_integer.yaml``).
     - Fixed.
   * - K9
     - YAML 1.1 read ``4:10`` as 250 and accepted ``0xFA`` and ``2_50``, and would read ``0250`` as octal 168.
     - minor
     - Only plain decimal numbers are numbers, and a leading zero stays decimal.
     - ``tests/test_description.py`` (three refused forms and the leading zero).
     - Fixed.
   * - K10
     - An output folder that is a file stopped the build with a traceback.
     - minor
     - The build reports it in one line.
     - ``tests/test_description.py``.
     - Fixed.
   * - K11
     - The kit's PCell library writes and deletes a module by a fixed name in the shared temporary folder on import, and two builds at once raced on it.
     - major
     - Each import gets a temporary folder of its own. Six builds started at once all passed in a scratch run.
     - ``tests/test_kit.py`` (every scratch module the library removes lies in its own folder).
     - Fixed.
   * - K12
     - ``Port.width`` was the shorter side of the pin box, so every input and output reported 800 nm, not its 3 µm track.
     - major
     - A port carries the width of the route that meets it.
     - ``tests/test_registry.py`` (each input and output once, at the track width).
     - Fixed.
   * - K13
     - ``vss`` is four pads, one in each band, and the port test compared names only, so a dropped port passed.
     - minor
     - The test counts the ports of every name.
     - ``tests/test_registry.py``.
     - Fixed.
   * - K14
     - The drawing read phase 0 only, so a circuit with one capacitor fewer in phase 2, a missing or bent half-arm, or a half-arm on another phase's node drew all phases alike.
     - minor
     - The drawing checks that every phase holds the devices, nets and counts of phase 0 before it repeats it.
     - ``tests/test_registry.py`` (four such circuits).
     - Fixed.
   * - K15
     - Numbers still typed in the layout code: the plate overhang in the lane limit, the tap width, the rppd spacer and a dozen offsets in the band.
     - minor
     - They come from the PCell or the kit's technology file, or are named. The pad sizes and the frame gap stay named design choices.
     - The scratch XOR of C1, rerun after the change.
     - Fixed.
   * - K16
     - The edge-dummy check fixed its array table at import, and its test compared the table with itself.
     - minor
     - The check reads the registry when it runs.
     - ``tests/test_registry.py``.
     - Fixed.
   * - K17
     - The cells and their ports are listed in ``signoff/dqdc.toml`` apart from the registry, and the cells in the extract target.
     - minor
     - A test holds both to the registry and the circuits' ports.
     - ``tests/test_registry.py``.
     - Fixed.
   * - K18
     - Of the 14 probed changes, 10 were caught by tests, 2 were harmless and 2 changed only the drawing. Dropping the first shield of every band took 5 fF from each input to ``vss`` in the extraction, alike in all phases. Swapping the top and bottom of the resistor heads' pads moved the band's Metal1 to Metal3 and added 0.03 Ω and 0.07 fF of coupling, alike in all phases. Neither is seen by a test, and DRC and LVS were not run on them.
     - minor
     - A test counts the shields of every band. The head pads are left to DRC, LVS and the extracted benches.
     - ``tests/test_polyphase.py`` (the shields).
     - Open for the head pads.
   * - A1
     - Signoff measures a fourfold-rotated polyphase cell as (a + 2d)², so cutting empty strip ends saves nothing. At k = 1 the irpf array is 209 µm wide, and a 55,000 µm² budget would need d ≤ 12.9 µm.
     - major
     - The budget is stated through a and d, k = 2 is the level, and the irpf budget is 65,000 µm² with d ≤ 47 µm, the qgen budget 30,000 µm² with d ≤ 34 µm.
     - The level study (*Down-converter hand analysis*, Impedance level of the irpf): at k = 2, a = 156.9 µm gives 62,931 µm² at d = 47 µm. ``tests/test_level.py`` (area through the strip, the choice just past each condition). The compact strips (B1): signoff's area figures, 61,469 µm² for ``irpf`` with d = 45.5 µm and 29,303 µm² for ``qgen`` with d = 33.6 µm (*Polyphase cells after extraction*, Areas).
     - Fixed. Both cells are drawn inside their budgets.
   * - A2
     - At k = 2 with 30 µm² per arm the worst of 500 mismatch samples falls to about 55.6 dB, and one arm at ±20% to 34.6 and 36.4 dB.
     - major
     - The arms keep the 3 µm rppd width and grow in length with k, which doubles their area.
     - The level study: worst of 500 nodal samples 58.87 dB at k = 2 from the mixer's source (seed 1), fault boundaries −18.8% and +23.6%, and −50% at most 24.7 dB. ``tests/test_level_spice.py`` puts 40 seeded ngspice samples with the kit's mismatch sections against 40 nodal ones (a listed miss, L6). Not built yet: irr_mc on the block.
     - Fixed in the description.
   * - A3
     - Each input bias resistor carries the base current of two transistors. In rhigh at slow_hot that is 3.0 µA per transistor and 78 mV at a base, which takes the tail node to 0.144 V, 56 mV under its 0.2 V window, when the replica's base sits on the bias node.
     - major
     - The replica's base is fed through 51.2 kΩ of matched rhigh, which carries one device's base current and copies the drop. The tail node then sits at 0.233 V at slow_hot, and at 0.218 V or more at every corner of the full set (*Down-converter hand analysis*, Full corner set).
     - ``tests/test_bias.py`` (the drop against its formula, the tail node under the window without the feed and over it with the feed, the feed against its formula). *Down-converter hand analysis*, Bias resistors in rhigh. Not built yet: the rfbuf bench's tail Vds (buffer issue).
     - Fixed in the description and the analysis. Bench not built yet.
   * - A4
     - rhigh spans about −40% to +45% over the full corner set, not ±25%, so an input bias sized for 85 ns on +25% gives 99 ns at slow cold.
     - medium
     - Every rhigh time constant is sized at the longest RC of its whole node over the full set, which at slow_cold is 1.454 for the rhigh times 1.10 for the MIM (L5, V3). The detector that releases the header senses through a copy of the same rhigh and MIM network.
     - ``tests/test_rhigh.py`` (the rhigh against ngspice at all 13 corners of the full set, the least and greatest factor against the corner file written out). ``tests/test_bias.py`` (the shipped values settle within 85 ns, one 100 Ω step more does not). Not built yet: the vce bench's 10 ns ramp and the detector (buffer issue).
     - Fixed in the description. Bench not built yet.
   * - A5
     - The irpf inputs sit on four sides of the rotated cell and ``dqmix`` faces one, so three IF routes wrap a cell about 230 µm wide, and their area was not in the budget.
     - medium
     - The budget has a row for the four matched routes, and the floorplan note gives each port's side and the route that meets it.
     - *Down-converter floorplan* (generated by ``sonnet_quad/analysis/floorplan.py``, held equal to the built copy by signoff) and ``tests/test_floorplan.py``. Not built yet: the top cell's phase-symmetry check on the IF nets (assembled-block issue).
     - Fixed in the floorplan note. Routes not drawn yet.
   * - L1
     - The 1.27 dB of gain margin at slow_hot (G4) counted the extracted capacitance to ``vss`` only. With the capacitance between nodes as well, which a nodal solve needs to reproduce the extracted ``qgen``'s passed gain (−6.15 dB in ngspice on the extracted netlist), the first description keeps 0.94 dB (−7.06 dB against −6.67 dB with ``vss`` only).
     - major
     - The per-node table keeps both, and the level study measures the margin with it. At k = 2 the margin is 1.76 dB scaled and 1.56 dB with the first table unscaled, both above the 1.27 dB the plan asked the level to keep.
     - ``tests/test_parasitics.py`` (the summary of each built extraction against ngspice within 0.05 dB), ``tests/test_level.py`` (the first description at slow_hot, with the whole table and with ``vss`` only).
     - Fixed.
   * - L2
     - The level study scales the first irpf's table by the capacitor array width. The irpf built at k = 2 keeps the first irpf's strips and extracts to −3.09 dB of passed gain at 44 MHz, against −2.83 dB from the scaled table.
     - medium
     - The compact redraw must shrink its tracks with the array. The study prints the gain with the table unscaled beside the scaled one.
     - ``tests/test_parasitics.py`` (a listed miss until the compact redraw).
     - Open.
   * - L3
     - The hand analysis took the cmim at its 27 °C value, while the kit's card has TC1 3.6e-6 and TC2 2e-9. At 125 °C that moves the 44.2 MHz null enough to change the irpf's image rejection by 0.23 dB against ngspice.
     - minor
     - ``kit.cmim_capacitance`` and the MIM corner factor take the temperature.
     - ``tests/test_level_spice.py`` (the slow_hot ``.ac`` within 0.05 dB, and a solve without the coefficient is caught).
     - Fixed.
   * - L4
     - ``set rndseed`` in the start-up file does not fix this ngspice's mismatch draws, so the unit-draw test of the kit's cards was not repeatable. ``.option seed`` in the netlist does.
     - minor
     - The decks set ``.option seed``.
     - ``tests/test_mismatch.py``, ``tests/test_level_spice.py``.
     - Fixed.
   * - L5
     - Sizing every rhigh time constant at 1.45 times its tt value covers the resistor alone. At slow_cold the MIM adds 10%, so the plan's 11.7 kΩ input bias would reach 93.8 ns with Cin alone and 106 ns at its node (V3), against 85 ns.
     - medium
     - Values are sized at the longest RC of the node over the full set: 9.3 kΩ at an RF pin (5.66 pF) and 20.6 kΩ at a mixer RF node (2.57 pF) reach 84.2 and 84.8 ns.
     - ``tests/test_bias.py``.
     - Fixed.
   * - L6
     - The median of 40 seeded ngspice mismatch samples lies 2.69 dB from the median of 40 nodal ones, past the 2 dB asked for. The arm errors push ε along one line, so one sample scatters by about 8 dB and two 40-sample medians differ by 2.1 dB rms. 400 ngspice samples give 72.60 ± 0.56 dB against 71.64 ± 0.15 dB from 4000 nodal ones.
     - minor
     - None. The per-device sigmas agree within sampling error, and the seeds and the tolerance stay as they were set.
     - ``tests/test_level_spice.py`` (a listed miss).
     - Open.
   * - L7
     - The double-sideband noise figure estimate at tt is 23.9 dB at k = 2 and 23.4 dB at k = 1, against the 20 dB stretch row (with V4's convention). The ``qgen`` and input bias resistors give 49% of the added noise and the ``irpf`` resistors 35%, so the level costs 0.5 dB of noise figure.
     - medium, for a stretch row
     - None in this change. The levers are the ``qgen`` impedance (its noise against the front end's loss) and the buffer's gain ahead of the ``irpf``. The noise bench, which the stretch row needs, will measure it.
     - *Down-converter hand analysis* (Noise). ``tests/test_noise.py`` (the IF side against 4kT Re(Z) at the output port, the transistor density against its formula), ``tests/test_level_spice.py`` (the ``irpf`` and source parts against ngspice ``.noise`` within 3%).
     - Open.
   * - B1
     - With the shielded tracks and the resistor band stacked in each strip, ``irpf`` at k = 2 measured 97,319 µm² (d = 77.5 µm) and ``qgen`` 67,081 µm² (d = 77.5 µm) against budgets of 65,000 and 30,000 µm².
     - major
     - The band sits beside the tracks, the taps in the leftmost columns, and the row-end dummies take the kit's shortest body. ``qgen`` takes 1 µm arms, because its 3 µm band ends 22 µm past its side.
     - signoff's area figures: 61,469 and 29,303 µm² (*Polyphase cells after extraction*, Areas). ``tests/test_description.py`` (the 3 µm band refused naming ``rppd_w_um``).
     - Fixed.
   * - B2
     - Beside the tracks, each node needs the track, the entry of array a and the exit of array b, so some routes must cross. Crossing the input node over another node of its phase bypasses stages.
     - major
     - Node 0 rises first and highest and crosses nothing. Later rises cross the tracks of earlier inner nodes, and links cross the rises of outer links, each on Metal2 against Metal3, so every crossing joins two inner nodes of one phase.
     - *Down-converter design notes* (Polyphase cells). The table of ``sonnet_quad.analysis.parasitics`` still holds 0.22 fF from ``in0`` to ``out0`` in the compact ``irpf`` and 0.13 fF in ``qgen`` (0.29 and 0.19 fF in the first strips), which no crossing makes (G3).
     - Fixed for the crossings. G3 stays open.
   * - B3
     - Untrimmed, the extracted compact ``irpf`` had its nulls −3.0%, +1.0% and −2.0% from the poles of its unit counts and rejected 75.7 dB at 44 MHz, and the ``qgen`` nulls sat −2.0%, −1.0% and −1.3% off. A nodal solve with the extracted capacitance table shows that coupling between nodes of one phase (38 fF a phase, from the plates of neighbouring cap groups and the TopMetal2 lanes) moves the middle null up by 3% alone. At k = 2 the groups are half as large as at k = 1, so the same coupling weighs twice as much.
     - major
     - Each stage's arm is drawn scaled by a trim of the description (``irpf`` 0.970, 1.010 and 0.980, ``qgen`` 0.980, 0.990 and 0.987), found in two rounds on the extraction. Every extracted null now lies within 0.3% of its target, and the ``irpf`` rejects 79.5 dB. The nulls stay 70 to 80 dB deep, which keeps the rejection under 85 dB. A Metal5 ``vss`` line between the bottom plates of different groups (86.8 dB in the nodal solve with the trims) does not fit beside the wide ``irpf`` plates.
     - ``tests/test_ppf_sweep.py`` (nulls against the target poles, and the rejection as a listed miss), ``tests/test_description.py`` (the trims' limits). *Polyphase cells after extraction* (Nulls and image rejection).
     - Fixed for the nulls. Open for the 85 dB.
   * - B4
     - The 1 µm ``qgen`` arms carry a ninth of the rppd substrate capacitance and lose 0.18 dB less than 3 µm ones, which moved the hand analysis: the slow_hot windows of tail Vds and Vbc at the −10 dBm peak lie 10 Ω lower in load and replica tail. The rppd sigma of the first ``qgen`` half rises from 0.39% to 1.3%.
     - medium
     - ``qgen`` errors are second order in double quadrature, so the mismatch is left to the irr_mc row of the whole block. The bias values follow W4.
     - ``tests/test_bias.py`` (sized values, one step more misses), ``tests/test_budget.py`` (the plan's −6.3 dB with 3 µm arms and −6.12 dB with 1 µm, the windows just inside and past). Not built yet: irr_mc on the block.
     - Fixed in the description. Mismatch open until irr_mc.
   * - B5
     - The extracted compact cells take 62.8 to 81.9 CPU-s per 300 ns with KLU over three runs in one session, as the machine's speed moved (4.4 to 5.0 times their schematics), against 40 CPU-s. The ``vss`` nets hold 520 and 541 resistors, and merging them into one node took the 62.8 CPU-s run to 40.4 CPU-s.
     - blocking for the CI budget
     - The extracted ``irpf`` has 236 ``vss`` nodes, and 136 of them are the terminals of its 68 dummy cmim units, which Magic extracts as devices. Metal1 over every rppd dummy body, tried outside the product, took only 48 resistors out. The lever is fewer dummy cmim devices in the extraction, which the ring of identical units in the plan does not allow yet. Not done in this change.
     - ``python3 -m sonnet_quad.timing`` (*Polyphase cells after extraction*, Transient cost).
     - Open, with G5.
   * - B6
     - A 4-stage qgen once had no room for its lanes below the taps, and a 500 Ω half-arm in 1 µm rppd (0.7 µm body) drew head pads that overlapped and shorted every arm, which LVS saw as in(k) shorted to out(k).
     - major
     - The corridor deepens until the lanes fit, and the pads of a short unit stop 0.3 µm short of each other.
     - ``tests/test_variants.py`` (``qgen_4stage_lanes`` and the issue's four variants, drc and lvs), ``tests/test_description.py`` (the four-stage qgen draws with a deeper corridor).
     - Fixed.
   * - B7
     - The variants draw and pass DRC and LVS, but their extracted nulls miss by up to 4.4% (``qgen`` of 40 fF units), and the 4-stage ``irpf`` shows three dips for four poles.
     - medium
     - As B3. The variants are judged in DRC and LVS only, and their extracted figures are kept in the note.
     - *Polyphase cells after extraction* (Variants).
     - Open.
   * - W1
     - The extracted compact ``irpf`` held 0.506 fF a phase between the mid nodes of stages 1 and 3, which the first strips did not. Deleting only those four capacitors from the netlist moved the nulls from −3.10, +1.31 and −2.14% to −2.26, −0.05 and −1.65% and the 44 MHz rejection from 74.5 to 78.6 dB in ngspice. The stage-3 entry into array b crosses the stage-1 link rise in the gap between the arrays.
     - major
     - The entries into array b are 0.6 µm wide where they cross the outer rises, and the rises stand 3 µm apart. That cut the coupling to 0.38 fF, put the middle ``irpf`` null within 1% and gave 75.7 dB. The crossing itself stays, because with node 0 crossing nothing and the jogs planar the links must cross (*Down-converter design notes*, Polyphase cells).
     - ``tests/test_ppf_sweep.py`` (listed misses). *Polyphase cells after extraction* (Nulls and image rejection).
     - Reduced. The crossing stays open.
   * - W2
     - The loader refuses descriptions in the plan's range that the first strips drew: the shipped ``qgen`` at 1.5 to 3 µm, ``qgen`` arms of 2, 4 and 8 kΩ at 1 µm, and ``irpf`` arms of 3 to 6 kΩ or 4 to 8 kΩ at 3 µm, whose bands end 3 to 29 µm past their strips.
     - major
     - None in this change. The refusal names ``rppd_w_um`` in one line, which the issue allows. Folding long half-arms, or the stacked band as a fallback, would draw them at a larger area. The ``irpf`` keeps 3 µm arms for mismatch (A2), so a narrower width is not its remedy.
     - ``tests/test_variants.py`` (``irpf_8k_3um``, a listed miss), ``tests/test_description.py`` (the refusal in one line).
     - Open.
   * - W3
     - With 1 µm arms each ``qgen`` arm picks up about 40 Ω of heads and routes from its extraction, 4% of the 1 kΩ arm against the plan's 1%, where 3 µm arms picked up about 20 Ω.
     - medium
     - The trims of B3 count it into the drawn arms, and the ``qgen`` nulls lie within 0.07% of their targets. The wiring itself stays 4% of the arm, so a change of the strip calls for new trims.
     - ``python3 -m sonnet_quad.sweep qgen --view extracted``, ``tests/test_ppf_sweep.py``.
     - Fixed by the trims.
   * - W4
     - The bias resistors were sized from the first extraction's capacitance table, scaled by the array width. The compact cells' own extraction puts 1468 fF on the ``irpf`` common mode (1298 fF in the scaled table) and 793 fF on ``qgen`` (1221 fF), so the 20.6 kΩ mixer bias reached 86.2 ns at slow_cold against 85 ns.
     - medium
     - The committed tables in ``sonnet_quad/analysis/extracted`` are now the compact cells' own, and the budget, the bias sizing and the noise estimate read them. The level study keeps the first tables under ``extracted/first``. The description takes 9.8 kΩ for the input bias, 20.3 kΩ for the mixer bias and 53.2 kΩ for the replica feed.
     - ``tests/test_parasitics.py`` (the committed tables equal the built extraction), ``tests/test_bias.py`` (sized values, one step more misses).
     - Fixed.
   * - W5
     - The rppd end resistance has a temperature coefficient of −950 ppm/K and no corner spread. At 1 µm it is 14% of the first ``qgen`` half-arm, so stage 1 moves 2.0% against stage 3 at slow_hot and fast_cold (0.67% at 3 µm). The worst unwanted sequence over 150 to 488 MHz at slow_hot is −36.49 dB against −36.73 dB.
     - minor
     - None, because the effect on the unwanted sequence is 0.24 dB.
     - The review's nodal solve.
     - No action.
   * - W6
     - ``qgen`` at 1 µm fits its budget with little margin, d = 33.6 µm against the 34.7 µm that 30,000 µm² allows, and one more 0.5 µm step of corridor would break it.
     - minor
     - None now. *Down-converter floorplan* gives the drawn areas against the budgets.
     - signoff's area figure.
     - No action.
   * - T1
     - At 448e7eb the planted record fault no longer applied to the compiler, because the record gained lines beside the one it changes, so signoff's faults check failed.
     - major
     - The patch follows the record, and every fault patch now has a test that it applies to the product, and a case that a stale one is seen.
     - ``tests/test_faults.py`` (every patch applies, every patch has a ``[[fault]]`` entry). ``signoff run signoff/dqdc.toml --only faults``.
     - Fixed.
   * - T2
     - The sweep took the record's target poles on trust, and nothing held them or the trims to the netlist. Targets written as the asked poles or as the drawn poles passed ``make check-cells``.
     - medium
     - ``tests/test_cells.py`` recomputes every target pole from the netlist's cap groups and whole-unit arms of the kit, and holds the record's trims to the description. A planted fault writes the drawn poles as targets.
     - ``tests/test_cells.py`` (the target poles), ``[[fault]]`` ``record_drawn_targets``.
     - Fixed.
   * - T3
     - The 44 MHz rejection is a listed miss, so CI put no floor under it, and a loss of null depth after a strip change and a new trim would pass.
     - medium
     - A floor at 79 dB, what the trims reached, stands beside the 80 dB miss until B3 closes.
     - ``tests/test_ppf_sweep.py`` (the floor).
     - Fixed.
   * - T4
     - The hand-analysis note called the untrimmed network the circuit that the netlister writes. Figures tied to null placement differ between the two: the ideal chain's image rejection is 88.8 dB untrimmed and 80.0 dB drawn, and neither is the extracted cell.
     - medium
     - The note says its polyphase figures are the untrimmed network's and names *Polyphase cells after extraction* for the drawn and extracted cells. Gain, IIP3, the Monte Carlo, the planted fault, noise and bias move by less than their tolerances between the two.
     - *Down-converter hand analysis* (generated).
     - Fixed.
   * - T5
     - At the passive corners the trimmed nulls stay within 0.54% of their own targets (untrimmed −2.7 to −3.4%), but the 44 MHz rejection of the extracted ``irpf`` is 79.5, 68.8 and 61.2 dB at tt, slow_hot and fast_cold, against 75.6, 76.7 and 59.4 dB untrimmed, because the corners move every pole by about 19%. The temperature coefficient of the wiring that the trims absorb is in no run.
     - minor
     - The note gives the corner figures and states the 79.5 dB at tt. All stay far above the 40 dB irr row.
     - The review's corner sweeps. *Polyphase cells after extraction* (Nulls and image rejection).
     - Documented.
   * - T6
     - The README said that poles are realized within 2% by the drawn half-arms, which the trims no longer are.
     - minor
     - The README names the whole-unit poles (``target_poles_mhz``) as those the loader judges.
     - Read.
     - Fixed.
   * - N1
     - On a fresh machine ``make test`` failed, because the machine's Python had no pytest and the README gave no install step.
     - major
     - ``make`` makes the project's environment in ``build/venv`` where it is missing, with the packages of ``pyproject.toml``, and ``.ci/run`` runs the README's two commands after its system packages.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - Fixed.
   * - N2
     - Every build printed a warning that psutil was missing, from the kit's PCell library.
     - minor
     - ``pyproject.toml`` names psutil, and the environment installs it.
     - The build's output.
     - Fixed.
   * - N3
     - After ``make DESIGN=other.yaml`` a plain ``make`` did nothing, and ``build/`` went on holding the other design for ``make test`` and ``make signoff``.
     - major
     - The build records the description's path and content in ``BUILD/description.id`` and rebuilds the cells and the notes when either changes.
     - ``tests/test_make.py`` (two descriptions into one folder in turn, a description changed in place with an old time stamp, an unchanged one builds nothing).
     - Fixed.
   * - N4
     - ``make check-cells`` rebuilt ``designs/dqdc.yaml`` into a temporary folder, so on a variant it judged the shipped design.
     - medium
     - It judges the cells of ``BUILD`` and the description recorded with them, and fails where there are none. ``make check-dummies`` runs the edge-dummy check on the same cells.
     - ``tests/test_make.py``, and the planted faults ``record_asked_poles``, ``record_drawn_targets``, ``sense_swapped`` and ``via_column_cut`` in signoff's faults check.
     - Fixed.
   * - N5
     - With every via array a column short, a failing edge-dummy test killed pytest with SIGSEGV while it printed the arguments of a traceback. The check's terminals held nets of a ``LayoutToNetlist`` that ``survey`` drops on return, and printing a freed net crashes the interpreter. It happened in one run of three.
     - major
     - The check hands out cluster ids and keeps the nets inside its own extractor.
     - ``tests/test_edge_dummies.py`` (the survey keeps no net), ``tests/test_faults.py`` (the same change as a patch to a copy, pytest exits 1 with the failures reported).
     - Fixed.
   * - V1
     - The routes between cells are not in the gain figure. The floorplan's qgen-to-rfbuf routes load the buffer bases behind the 4 kΩ arms. In the review's nodal solve, at about 0.20 fF/µm of shielded Metal3, they take the gain at slow_hot from −6.21 dB to −7.40 dB at the budget's lengths and to −8.02 dB at the lengths around today's cells, and the qgen-to-rfbuf routes alone cost 1.06 dB. The qgen outputs, like the irpf inputs, sit on four sides of a rotated cell.
     - major
     - Not in this change, because the routes are not drawn. The level choice does not depend on them, because the RF-side routes load every level alike. The buffer and top issues place the rfbuf bases at the qgen output sides and count every route's capacitance in the budget, and if a loss remains the degeneration moves it from IIP3 to gain.
     - Not built yet: the budget with the floorplan's route table, and the conv gain row on the extracted top (assembled-block issue). *Down-converter floorplan* gives the route lengths.
     - Open.
   * - V2
     - The level rule and the budget read only the CI corners. Over the full set gain plus IIP3 is least at slow_cold (+0.38 dB) and the IIP3 row keeps 0.98 dB there, and the gain row is tightest at slow_passives_fast (1.53 dB). In the review's solve with half of the qgen wiring, as the compact redraw may leave it, IIP3 at slow_cold falls to about +4.9 dBm.
     - medium
     - The note prints the budget at every corner of the full set. The split between gain and IIP3 (the degeneration) is set after the compact redraw and the routes, at the full set's corners.
     - *Down-converter hand analysis* (Full corner set). Not built yet: iip3 in the full set (``make corners``).
     - Open for the degeneration.
   * - V3
     - The rhigh time constants counted Cin or Cac alone. Every qgen node reaches the pins through its arms, so an RF pin carries 0.66 pF more, and a mixer RF node meets a quarter of the IF side's 2.3 pF. At slow_cold the earlier 10.6 kΩ and 26.5 kΩ reached 94 and 110 ns against 85 ns, and the header detector's copy of the input network ran about 11% ahead of the bases.
     - medium
     - Each value is sized from its node's capacitance: 9.3 kΩ, 20.6 kΩ and a 51.2 kΩ replica feed. The detector's copy must carry the qgen's share of the pin's capacitance as well. The switches are not drawn yet and are left out of the mixer node.
     - ``tests/test_bias.py`` (the node capacitance by parts, Cin alone passing a value the node fails, one step more missing). Not built yet: the vce bench's 10 ns ramp (buffer issue).
     - Fixed in the description. Detector not built yet.
   * - V4
     - The noise estimate took the double-sideband figure as the single-sideband one less 3 dB, which holds only when both sidebands convert alike. This block rejects the image by about 79 dB, so a bench that drives noise in both sidebands reads nearly the single-sideband figure, 23.9 dB and not 20.9 dB.
     - medium
     - The double-sideband figure divides the output noise by the source noise of both sidebands, each at its own conversion gain.
     - ``tests/test_noise.py`` (equal sidebands give 3 dB under the single-sideband figure, a rejected image gives the same figure, a noiseless block with equal sidebands 0 dB). Not built yet: the noise bench.
     - Fixed.
   * - V5
     - The 55 dB mismatch guard was checked at tt only. At fast_cold, where the clean irpf rejects least (about 60 dB), the worst of 500 samples is 53.7 to 53.8 dB at every level, under the irr_mc stretch row of the full set.
     - medium
     - The study prints the worst of 500 at the CI corner where the clean cell rejects least. The lever is the irpf's spread over the passive corners, not k, and the expected miss stands on the stretch row.
     - *Down-converter hand analysis* (Impedance level of the irpf). Not built yet: irr_mc_stretch in the full set (``make mc``).
     - Open.
   * - V6
     - ``signoff/pending`` quoted +5.29 dBm of IIP3 at slow_hot and 183,181 µm² for the two polyphase cells, both out of date.
     - minor
     - The rows give the figures of this change and name the notes that hold them.
     - ``signoff/pending``.
     - Fixed.
