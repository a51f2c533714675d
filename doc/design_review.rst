Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
They worked concrete cases through it by hand and reported the faults below, each with its failing
case. A second reading of the plan added R10, and a review of the first circuit, made on its
schematic before integrator 1 was drawn, added R11 to R13. A review of the drawn integrator, the model
and the counter added R14 to R22, and a review of the plan to draw the rest of the modulator added
R23 to R27. The last column names the bench, row or run of this project that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An OTA benched alone, with its inputs tied to its outputs at 1.5 V and no common-mode loop,
       sits at a bias point that the integrator never uses (0.5 V of CM shift from a 0.25 % current
       mismatch, and a PMOS pair at 1.5 V with no tail headroom at 3.0 V, slow, cold).
     - serious
     - Gain and offset of OTA1 are measured inside the running integrator with its clock, bias, SC
       CMFB and next stage. The loop benches hold the integrator's own point through fixtures that
       are open above 1 Hz.
     - ``ota1_dc`` prints ``vcm_in_v`` and ``vcm_out_v``; the loop benches print the input and output
       common mode of each network.
   * - R2
     - With Cs1/Ci1 = 0.5 a -6 dBFS tone takes X1 to within 16 mV of the 0.8 to 2.2 V window, and
       out of it at -4.4 dBFS.
     - serious
     - Cs1/Ci1 = 0.25, with X1 entering integrator 2 through two units and the reference through one
       unit on Ci2 of two units. The bit stream is unchanged and X1 swings half as far.
     - ``ota1_dc`` gain over plus and minus 0.7 V; ``modulator_transfer`` at -0.6 V; ``model_sndr``
       prints ``x1_peak_v`` and ``x2_peak_v`` at -6 dBFS, and the model clips each integrator at the
       output limit measured at its corner.
   * - R3
     - Stability checked in phase 2 only. In phase 1 the feedback factor rises to about 0.92 with a
       lighter load, and the crossover moves up.
     - moderate
     - Both loop benches measure the phase 1 and the phase 2 network, and ``pm_deg`` is the worse.
     - ``integrator1_loop`` and ``integrator2_loop`` print ``pm_phase1_deg``, ``pm_phase2_deg`` and
       ``pm_deg`` at every corner.
   * - R4
     - The first decision after reset falls on X2 = 0 exactly, so the count at 0.5 V is 95 or 96
       depending on rounding.
     - moderate
     - RST is retimed by the clock generator. The integrators leave reset at the start of a phase 1,
       and the SR latch holds D low through the following phase 2, so the first counted decision sees
       X2 = 0.5 V.
     - ``modulator_dc`` and ``modulator_transfer`` count from that decision. ``make reset_sweep``
       moves the RST edge through phase 1, the gap and phase 2 (Sweeps outside CI, Reset edge).
       The model starts the same way, and ``model_match`` compares its count with the transistors'.
   * - R5
     - The extracted phase-margin row would miss the top-plate switch, plate parasitics and wiring
       inside the loop.
     - moderate
     - The loop benches instantiate the integrator's own network subcircuit (kit switches and
       capacitors, SC CMFB and wire estimates) with its switch gates held at each phase's level, so
       any change to the cell reaches them. The drawn integrator's loop is shown in the time domain
       by settling and overshoot.
     - ``integrator1_settle`` prints ``overshoot_pct`` beside ``settle_ns``.
   * - R6
     - Phases of 234 ns imply 10 ns gaps against the 3 to 8 ns planned.
     - moderate
     - Gaps of 3 to 8 ns, phases of 236 to 241 ns, at least 230 ns for integrator 1.
     - ``integrator1_settle`` prints ``gap_ns``; the project row ``clock_gap`` holds it to 3 to 8 ns at
       every corner.
   * - R7
     - The offset budget left out the kit's fixed 3 nm W and L spread of every instance, and copies
       made with m share one draw, so the 1.0 mV stretch row could not be resolved.
     - moderate
     - Input pair and folding sinks of OTA1 are four repeated instances each, at least 150 um2 and
       200 um2 a device.
     - ``ota1_offset`` over 50 samples of the extracted leaves in sign-off (0.58 mV), and the stretch
       row ``ota1_offset_extracted`` on the same samples; ``make offset_sweep``, 500 samples of the
       schematic (0.668 mV, Sweeps outside CI).
   * - R8
     - A circuit fault aimed at a 128-cycle row would add about 12 minutes to CI on two cores.
     - moderate
     - The circuit faults aim at ``ota1_dc`` and ``model_sndr``, the logic fault at ``logic_bench``,
       and every 128-cycle run stays within 6 core-minutes.
     - The fault entries in the sign-off configuration; the README records the run times. With the
       five drawn leaves extracted, ``modulator_dc`` takes 10.0 core-minutes at tt and 10.1 at ss_cold
       timed side by side in fresh clones, over the target (pending list, runtime_128), against 5.52
       and 6.04 with only integrator 1 drawn. The clean-clone CI run of the README took 51.3 minutes
       and 322 core-minutes (pending list, ci_time).
   * - R9
     - From reset, at -0.6 V every tenth decision and at 0 V every fourth falls on X2 = 0 exactly,
       so the comparator's offset decides those bits.
     - moderate
     - The count rows at -0.6 V and 0 V keep their plus or minus 3. The model takes the
       comparator's offset and hysteresis from a search at each corner, and ``model_match`` runs at
       0.5 V, where no decision falls on zero.
     - ``modulator_transfer`` at -0.6 V and with TEST. The expected counts come from the loop
       equations in exact arithmetic, with a decision at zero taken as low.
   * - R10
     - The gain bench stepped X1 across only plus and minus 0.5 V, 1.25 to 1.75 V a side, while X1
       reaches plus and minus 0.69 V at -6 dBFS. A cascode that loses gain beyond 0.25 V a side would
       pass the row.
     - moderate
     - ``ota1_dc`` walks X1 in 0.144 V steps from -0.72 V to +0.72 V and reports the smallest
       incremental gain over the ten steps. The walk ends 30 mV beyond 0.69 V because the drawn Ci1
       carries about 32 fF of wiring in parallel, which lowers the step by 0.8 %. The model takes
       OTA1's whole transfer over its swing from a DC sweep at each corner.
     - ``ota1_dc`` at every corner; the project row ``ota1_gain_span`` holds the walk to at least
       0.69 V on each side; unit tests with a gain that falls on either side.
   * - R11
     - Once OTA1 and the network are drawn leaves, integrator1 leaves the cell list (a listed parent
       hides its children's layouts), and a row that names integrator1 fails, because its bench then
       holds only the leaves.
     - serious
     - The locked rows name ``ota1`` for gain and offset and ``integrator1_network`` for settling.
       The drawn integrator1 as a whole is judged by a configuration of kind analog with its own
       settling row, and every deck that uses integrator1 includes its subcircuit.
     - ``signoff/modulator.toml`` with both leaves extracted; ``signoff/integrator1.toml`` with DRC,
       LVS and the extracted settling at every corner.
   * - R12
     - The settling bench stepped X1 from 0. From the edge of the swing (X1 at -0.70 V, a +0.5 V
       step) the first kick takes X1 to -1.33 V, each output near the limits of its cascodes.
     - moderate
     - ``integrator1_settle`` walks X1 to -0.7 V after the first step and repeats the +0.5 V step
       from there, printing ``edge_settle_ns``, the kick and the lowest and highest output.
     - Project row ``integrator1_settle_edge`` (at most 220 ns) in both configurations, on the
       extracted leaves and on the extracted integrator1.
   * - R13
     - ``model_match`` runs at 0.5 V, where no decision from reset passes within 125 mV of zero, so a
       model with a poor gain, offset or settling still counts 96.
     - moderate
     - The locked row stays. At 0.495 V the ideal loop counts 96 with three decisions from reset
       within 5 mV of zero (the nearest 1.25 mV), so an error of a few mV moves the count. The
       transistors and the model are compared there in one run.
     - Project rows ``near_zero_count`` (transistors against the ideal loop) and
       ``model_match_near_zero`` (model against transistors): ``model_match`` at 0.495 V at the
       typical corner.
   * - R14
     - ``integrator1_settle`` changed U inside the phase 2 that it measured, and the input edge coupled
       through the open switches, so the printed 112 to 116 ns measured the bench's own edge, not the
       integrator (about 87 ns at ss_hot).
     - serious
     - U and D change early in the phase 1 that samples them. The measurement fails when a source moves
       inside a measured phase 2, and it takes each step from X1 held before the phase, because the
       bottom plates may switch before the early phase closes the summing node.
     - ``integrator1_settle`` at every corner in both configurations; unit tests with an input edge
       inside the window and with a step that begins before the early phase.
   * - R15
     - At ff_cold, 3.6 V, the DAC driver's NAND outputs floated through phase 2 and were lifted to
       3.84 V, the reset synchronizer's pass nodes reached 3.97 V, and set1 went to -0.31 V.
     - moderate
     - Static gates throughout: the DAC driver's two NAND2s with their stack nodes held, the set gates
       and the TEST gating as NOR2s with their stack nodes held, and the reset synchronizer as two
       transmission-gate flip-flops and a latch. RSTL now rises at a P1 rise and falls just after a
       P2 fall, so D never changes inside phase 2.
     - ``clock_phases`` (the whole modulator, RST and TEST toggled after the ramp) prints the largest
       excursion of any net of the two cells beyond AVDD or below VSS that lasts over 1 ns, held by the
       project row ``rail_excursion`` (at most 100 mV) at every corner. The measurement fails on a net
       of either cell that the deck does not save, and on a gate inside a cell with an inner net.
   * - R16
     - The drawn integrator's P and N summing nodes and outputs carried unequal wiring (Ci rows P N N
       P, a 45 um joiner against 15 um, the VIN feed across the input pair).
     - minor
     - Ci rows P N P N, point symmetric about the array centre with P and N exchanged, so each side
       has one row beside a mixed row and joiners of one length; the inner rows feed the switches over
       wires of one length; the input trunks stand beside the pair and both feeds are of one length.
       ``layout/integrator1.py`` prints the metal area of the P and N net of each pair.
     - Project row ``ota1_offset_nominal``: OTA1's offset with no mismatch after extraction, at most
       50 uV in magnitude at every corner.
   * - R17
     - OTA1's top sources were two devices 25.8 um apart, so a gradient entered the offset through a
       gm ratio of about 0.13.
     - minor
     - The top sources are four 6 um fingers each in two common-centroid rows (DBAABD over DABBAD)
       with end dummies, like the sinks.
     - The placement in ``layout/integrator1.py``; ``ota1_offset_nominal`` and ``ota1_offset`` after
       extraction.
   * - R18
     - SFDR took the largest in-band bin of one periodogram, a component at 7.3 to 7.9 kHz that was
       neither a harmonic nor a steady tone.
     - moderate
     - Averaged periodograms at tt, with the model's noise at several seeds, without it, and of the
       ideal loop, showed the 7.3 to 8.0 kHz peaks moving from segment to segment: shaped noise. The
       loop's own odd harmonics (the seventh, at 7.22 kHz for a 1031.25 Hz tone, -98.5 to -102.5 dBc,
       the ideal loop included) lie 3.5 to 7.5 dB below the stretch row, so no dither is added. SFDR is read on the
       average of 16 periodograms of 65,536 samples as the tone over the largest in-band component,
       spur or floor.
     - ``model_sndr`` at every corner (``sfdr_db``, ``spur_hz``, ``spur_over_floor_db``): the stretch
       row is met at every corner in the clean-clone run of the README (95.5 to 97.4 dB; the largest
       component lies at 7.2 to 8.0 kHz, and at no corner does it stand above the averaged floor as a
       spur); unit tests of
       a -97 to -103 dBc spur in shaped noise found within 1 dB and of shaped noise alone with no spur
       above the averaged floor. The design failure notes record the runs.
   * - R19
     - ``make sim`` failed in a fresh clone, and an unset or empty PDK_ROOT gave a traceback or an error
       about Magic.
     - moderate
     - ``sim`` depends on the extraction, which depends on the layout, and every goal that needs the
       kit stops first with one line naming PDK_ROOT. The README gives the set-up and the two main
       commands with what they print and how long they take.
     - ``tests/test_make.py``: a dry run of ``make sim`` draws and extracts first; an unset, empty or
       kit-less PDK_ROOT stops each goal with one line.
   * - R20
     - Documents gave figures that their named source did not give: the quantization noise, the
       counter's cells and area, the wiring capacitance, the CI minutes, the crossings command, the
       datasheet's power row.
     - minor
     - Each figure regenerated from the run it names, or its source named.
     - Reading of the README, the datasheet and the sweeps notes.
   * - R21
     - The spectrum measurement accepted a stream with no signal (all ones, all zeros, 1010).
     - minor
     - A stream whose tone does not stand 10 dB above the noise of its bins, or lies below -200 dBFS,
       fails.
     - Unit tests for each of the three streams, with and without a given tone frequency.
   * - R22
     - Early phases led their main phases by 1.99 ns (P1) and 2.12 ns (P2) at ff_cold against the plan's
       2 to 4 ns, and no row printed it. X2 was pulled about 28 % toward zero at each P1 rise.
     - minor
     - The lead RC and a slow stage on each early path hold the leads at 2 to 4 ns at every corner.
       The pull on X2 is integrator 2's SC CMFB: its capacitors, charged to VCM in phase 2, meet the
       outputs at the same P1 edge that strobes the comparator. The comparator's outputs separate
       before most of the pull, so it sees almost all of X2, and no change is needed.
     - ``clock_phases`` prints ``lead_min_ns`` and ``lead_max_ns``, held by the project rows
       ``early_lead`` (at least 2 ns) and ``early_lead_longest`` (at most 4 ns), and ``x2_kept_pct``,
       the share of X2 left when the comparator's outputs separate, at every corner: in the
       clean-clone run of the README the leads lie between 2.37 ns (ff_cold) and 3.53 ns (ss_cold),
       and 98.6 to 99.0 % of X2 is kept.
   * - R23
     - CI time: per-finger extraction of every drawn block would make the 128-cycle runs 41 % slower
       and CI 33 to 38 minutes.
     - serious
     - Every drawn block is simulated from its extraction with the fingers of each device joined
       (``make extracted``); the configurations may run side by side.
     - The README records the clean-clone CI time and the core-minutes of the 128-cycle run at tt and
       ss_cold before and after each block is drawn. With five leaves drawn the clean-clone run took
       51.3 minutes, over the 30 minutes aimed at (pending list, ci_time).
   * - R24
     - The 19 wire loads of ``cells/modulator.spice`` are ideal elements that LVS refuses, so the top
       cannot pass LVS while they stay.
     - serious
     - They stay until the top is drawn and go in the same change; the block benches' own estimates are
       then compared with the macro's extraction.
     - To be covered by LVS of the drawn top (pending list).
   * - R25
     - A 2 % bound on the P and N wiring totals fails the integrator as drawn and measures the wrong
       thing.
     - serious (as first planned)
     - The totals are printed for reading; the row holds what they could do, OTA1's offset.
     - ``ota1_offset_nominal`` at every corner.
   * - R26
     - A chopped mode that subtracts the inverted window cancels the signal and keeps the offset.
     - moderate
     - The counter adds the inverted window; the mode covers the modulator's own offset and flicker
       noise.
     - To be covered when the chopped mode is built (pending list).
   * - R27
     - KLayout merges cells of one name when separate GDS files are read together, and every block's
       PCell variants are named alike.
     - moderate
     - Every block's script draws through a function that takes the layout to draw into
       (``draw_bias``, ``draw_clock_generator``, ``draw_dac_driver``, ``draw_ota1``, ``draw_network``),
       so the top can build every block into one layout.
     - To be covered by the top's test that no two cells of one name differ (pending list).
