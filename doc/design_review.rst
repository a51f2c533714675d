Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
They worked concrete cases through it by hand and reported the faults below, each with its failing
case. A second reading of the plan added R10, and a review of the first circuit, made on its
schematic before integrator 1 was drawn, added R11 to R13. The last column names the bench, row or run of this
project that covers each case.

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
       extracted leaves of integrator 1, ``modulator_dc`` takes 5.52 core-minutes at tt and 6.04 at
       ss_cold timed alone, just over the target at ss_cold (pending list). The whole of CI took 22
       minutes and 135 core-minutes with the model, the counter and its flow.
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
