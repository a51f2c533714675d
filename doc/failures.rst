Design failures
===============

Each note gives what failed, its cause and the fix. All runs are schematic runs in ngspice with the
PDK's models. A figure that names a bench comes from that bench of the sign-off configuration; the
others come from the development decks of each block, which are not kept in the repository.

Operating point of the clock generator
--------------------------------------
The first transient of the integrator bench stopped before it began: gmin stepping, source stepping
and the transient operating point all failed, with every node at NaN. The non-overlap latches of the
clock generator and the flip-flops of the reset synchronizer are bistable, so a DC solution is not
unique, and the switched-capacitor nodes have no DC path at all. Every transient bench now starts
from zero (``uic``) with AVDD, DVDD, the references, IREF and CLK ramping up together in the first
microsecond, as on the chip. RST is held for about five cycles after the ramp so that the common-mode
loops settle before the integrators are released.

Time step too small at relaxed tolerance
----------------------------------------
With ``reltol=1e-3`` the 128-cycle modulator run stopped between 8 and 23 us with "timestep too
small", in Gear and in trapezoidal integration, with or without a 1 TOhm shunt on every node or a
larger gmin. ngspice named the node ``vcm``, but the nodes that moved at the failing step were the
RC delay nodes of the clock generator, each time within a few ns after a clock edge. Taking VCM from
an ideal source, or the MIM units without their series resistance, did not help. We did not find a
setting at ``reltol=1e-3`` that ran through, so every bench runs at ``reltol=1e-4``: the 128-cycle
and start-up benches with trapezoidal integration, which needs about a third fewer iterations than
Gear here, and the gain and settling benches with Gear.

Operating point of the loop benches
-----------------------------------
The AC loop benches need an operating point, and it failed in three ways. With one bias block shared
by the phase 1 and phase 2 networks, gmin and source stepping failed and ngspice's transient fallback
settled integrator 1's OTAs with their inputs at 1.6 and 2.4 V, far from VCMI, so the phase margins
belonged to a wrong point. With a bias block for each network the first matrix was still singular at
the rppd resistors of the VCMI divider, and at some corners every node went to NaN. The latches of the
comparator load added two stable states. Each network now has its own bias block, the comparator load
is held in precharge with RSTL high, every node has a 100 GOhm shunt (open against the capacitors
above 100 Hz), and a starting guess near the expected levels is given to the bias nets, the summing
nodes, the outputs and the comparator. The benches print the input and output common mode they ran
at; at ff_cold integrator 1's operating point still comes from the transient fallback, at the
expected levels.

Common-mode offset of the SC CMFB
---------------------------------
The output common mode of both integrators sat 23 to 26 mV above VCM at tt, against a 50 mV limit,
while the CMFB capacitors and the CMC node were at their intended levels in phase 1. The channel
charge of the 1 um switches between the CMFB capacitors and CMC lands on CMC when phase 1 ends, and
the OTA then moves its outputs until Cc has brought CMC back. The switches on the CMC side are now
0.5 um wide and Cc is two units a side, which brings the worst common-mode error of the two
integrators to 8 to 16 mV over the corners in ``integrator_start``.

Replica sink of the bias network
--------------------------------
With the replica sink drawn at the exact scaled width (2.86 um against 10 um in OTA1), VBN came out
10 to 12 mV above the CMC voltage that balances OTA1, because of the narrow-width threshold shift of
the thick-oxide NMOS. The replica is widened to 3 um, which brings the output common-mode error of
OTA1 under 1.4 mV in the continuous-time fixture. OTA2's 5 um sinks keep a 4 to 7 mV shift, which
its common-mode loop absorbs.

Headroom of the OTA current sources
-----------------------------------
With 0.5 V across the folding sinks and the top sources, their drain-source margin above saturation
was only 0.12 to 0.15 V at the corners. The cascode bias resistors now set 0.6 V across the sinks and
0.55 V across the top sources, which leaves at least 0.19 V.

Hysteresis of the comparator
----------------------------
The first comparator remembered its last decision by about 50 uV. The set and clear gates began to
switch while both StrongARM outputs sagged together at the start of a decision, and their Miller
capacitance then loaded the two outputs unequally, according to the state of the SR latch. The set
and clear NOR gates now have a strong pull-down and a weak, long pull-up, which keeps them low through
the sag, and the memory is under 10 uV.

Non-overlap gap at the fast corner
----------------------------------
With the lean clock generator the smallest gap between the switch drives was 2.90 ns at ff_cold,
below the 3 ns row, because each complement comes one inverter later than its true phase. The gap
resistors were lengthened from 57 to 68 um, which gave 3.30 to 6.22 ns over the four corners in
``integrator1_settle``, at the cost of a phase of about 235.6 ns at ss_hot.

Capacitor units in the clock generator
--------------------------------------
The lean clock generator used 123 fF, 25 fF and 0.94 pF MIM capacitors, where every capacitor must be
built from 250 fF units. A straight rescale (one unit and half the resistor) made the 1 um set PMOS a
large part of the gap RC, so the ss_hot gap grew and its phase fell to 234.7 ns. The set devices are
now 8 um wide, the complement inverters 1.5 times stronger, and the lead resistors were lengthened
after the first rescale gave a 1.99 ns lead at ff_cold. The 25 fF hold node of the reset latch became
a static latch with a weak keeper, so it holds no level on a capacitor. ``integrator1_settle`` finds
gaps of 3.35 to 5.45 ns, and the development deck phases of at least 236.0 ns at ss_hot.

Non-overlap gap of the first clock generator
--------------------------------------------
The first cut gave a 3.5 ns gap and a 1.9 ns early-phase lead at tt, so the fast corner would have
fallen below 3 ns. The gap and lead come from rppd and MIM delays, which spread less over the
corners than gate delays. Their resistors were lengthened and the capacitors enlarged, for gaps of
3.8 to 7.0 ns over the four corners.

Run time of the 128-cycle benches
---------------------------------
The whole modulator took about 10 core-minutes for 141 cycles at tt, against 6. Over 80 % of the
time is spent evaluating the PSP models, and the first clock generator held 124 of the 320
transistors and the DAC driver 22. The clock generator was redrawn with 58 transistors (inverters
with the gap and lead resistors in their PMOS branches, complements from the next inverter, and two
windowed latches for the reset), the DAC driver with 12, and OTA2's input pair and sinks became
single fingered devices, since its offset is divided by the gain of integrator 1. With trapezoidal
integration the 128-cycle run took 4.4 minutes at tt, and 5.4 minutes of wall time in a CI run
after the clock generator's capacitors became 250 fF units.

On the host of a later session the same ``modulator_dc`` deck at tt took 6.6 to 6.8 core-minutes
(ngspice's user CPU time under ``/usr/bin/time``: 396 s, and 411 s for the netlist before the
integrators were split into OTA and network), over the 6 core-minute target: the host was slower,
the circuit had not changed. Of the 69,500 time points, about 80 % fall within a few ns of the two
clock edges of each cycle, at a median step of 62 ps, and 11,200 sit at the 5 ns largest step.
Single runs of the deck at tt gave: KLU 377 s; looser ``vntol`` and ``abstol`` 406 s, no gain; KLU
with a 10 ns largest step 344 s; KLU with ``trtol=14`` 289 s. All four counted 96 ones. KLU with
the 10 ns step moved the power by 0.0004 % and was taken for both 128-cycle benches; the larger
``trtol`` moved it by 0.014 % and was left out, as it loosens the truncation error control.

Lean clock generator
--------------------
The redrawn clock generator needed these fixes before it met its timing at every corner:

- P1E rose 2.8 ns after P1, because the slow gap ramp drove two stages with different switching
  points. A sharpening inverter now drives P1E, and the two thresholds are matched.
- P1 and P2 fell in about 3 ns and the DAC driver's fall delay was 1.3 ns, because the lead RC ramp
  drove the output stage directly. A PMOS across the lead resistor, gated by the phase itself, and a
  low-threshold output stage make the fall sharp.
- P1T lagged P1 by two gate delays while its complement hung on the TEST rail of P1I. A second TEST
  rail makes P1I and P1T symmetric.
- RSTIB fell in 6.4 ns on RST assertion, because the NMOS pass devices of the reset latch only reach
  AVDD less a threshold. A low-threshold RSTIB stage and a stronger keeper fixed the edge.
- RSTL dipped for 2 ns when RST returned one cycle after release, because its set device took RSTI,
  which arrives after the latch is written. It now takes the sampled node.
- At ss_hot the phase was 235.8 ns wide and the lead 4.08 ns, so the gap and lead resistors were
  retuned.

Input level of the transfer bench
---------------------------------
``modulator_transfer`` first took the input level for its ideal count as the mean of the input
sources over the whole run. The sources ramp up with AVDD in the first microsecond, so the mean of a
-0.6 V input was -0.5955 V, for which the exact loop equations give 27 ones instead of 26: a correct
modulator would have been charged one count of error. The level and the TEST state are now read at
the start of the counted window, and ``tests/test_post.py`` checks the count at -0.6 V with sources
that ramp.

Copies of the integrator networks in the loop benches
-----------------------------------------------------
The first loop benches held their own copies of each integrator's switches, capacitors and CMFB, one
side at a time, so a change to a cell would not have reached its phase-margin row. Each integrator is
now its OTA and a network subcircuit (``integrator1_network``, ``integrator2_network``) that shares one
SC CMFB subcircuit (``sc_cmfb``), and the loop benches instantiate the same networks with their
switch gates held at each phase's level, with integrator 2's network as the next stage of
integrator 1. At tt the phase margins moved by less than 0.03 degrees against the copies
(``integrator1_loop`` and ``integrator2_loop`` run by ``signoff sim`` at tt), and
``integrator1_settle`` gave the same figures to the last printed digit, as the flattened circuit is
unchanged, and ``modulator_dc`` at tt still counts 96 ones at 0.888 mW. Where one deck uses both
networks, the cell file that sign-off assembles holds ``sc_cmfb`` twice, and ngspice warns that it
ignores the second, identical definition.

Wire loads of the drawn network
-------------------------------
The schematic of ``integrator1_network`` carried 10 to 30 fF of estimated wire load a net. Its first
extraction gave 188 to 198 fF on OUTP and OUTN, 69 to 84 fF on the summing nodes, 89 to 106 fF on the
plates of Cs1 and 128 fF on cmc, mostly the Metal5 bottom-plate strips of Ci1 over the substrate and
the long tracks from the array to the switch column. With both leaves extracted,
``integrator1_settle`` at tt went from 75.0 to 114.8 ns and its overshoot from 2.6 to 6.7 %
(``signoff sim`` of that bench at tt), still under the 220 ns row. The nets were put in mirrored
order in the track band, which cut the coupling of cmc to OUTP against OUTN from 37 and 9 fF to 11
and 8.5 fF. The estimates were taken out of the drawn leaf.

Reach of the gain walk after extraction
---------------------------------------
The drawn Ci1 has about 32 fF of wiring from each summing node to its output, in parallel with its
4 pF, so each integration step is 0.8 % short. The ``ota1_dc`` walk, which was sized for exact
coefficients, then reached only 0.6926 V on one side against the 0.69 V of the project row
``ota1_gain_span`` (``signoff sim`` at tt with both leaves extracted). The walk now aims at plus and
minus 0.72 V, 30 mV beyond the peak, so the gain is measured over a wider swing than before.

Wire estimates in a drawn cell's schematic
------------------------------------------
Sign-off's LVS refuses a schematic that holds ideal elements, and a ``cparasitic`` wire estimate is
one ("the schematic holds ideal elements, which can't be drawn"). The estimates of the drawn network
therefore had to leave its schematic, and ``cells/integrator1.spice``, which the drawn integrator 1
is compared with, cannot keep estimates for the nets between its two leaves either. The extraction
of the whole integrator shows that the parent's wires add only 0.2 to 0.3 fF to each of those nets
beyond the leaves' own extractions, so no estimate is kept and the file says so.

Kit cells in the first OTA1 drawing
-----------------------------------
Three kit traps cost DRC runs while OTA1 was drawn. Tap pieces butted end to end put contacts too
close at the ring corners (Cnt.b), so the side pieces stop 0.3 um short of each corner and the
ring's Metal1 and pSD are drawn whole. The pSD of the two rows of the input pair left a 0.2 um gap
(pSD.b), so one pSD box covers the whole array. The via_stack PCell fails when its row and column
counts are given as strings, so the script draws its own vias at the array spacing.

Run time with the extracted leaves
----------------------------------
With OTA1 and its network simulated from Magic's extraction, the first ``modulator_dc`` run at tt had
not finished after 15 core-minutes, against 5.7 on the schematic. Single runs of the tt deck that
``signoff sim`` wrote, cut to 27.3 cycles, gave these user CPU times under ``/usr/bin/time``, with
four other ngspice jobs on the host:

.. list-table::
   :header-rows: 1

   * - Netlist of the two leaves
     - KLU
     - ngspice's sparse solver
   * - schematic
     - 64.7 s
     - 82.0 s
   * - Magic's extraction, a device per finger
     - over 330 s (stopped)
     - 96.5 s
   * - the same, fingers joined into the schematic's devices
     - 190.9 s
     - 68.3 s

Gear in place of trapezoidal steps, with KLU and Magic's extraction, took 444 s. The cause inside KLU
was not traced: the coupling capacitances of the extraction are the change that turns it from the
faster solver to the slower. ``ota1_dc`` at tt (Gear, sparse solver) took 55.8 s on the schematic,
83.3 s on Magic's extraction and 58.6 s with the fingers joined. The 128-cycle decks now use the
sparse solver, and ``make extracted`` joins the fingers of each schematic device
(``layout/merge_fingers.py``), keeping every wiring capacitance; sign-off checks the result against
the schematic and against Magic's capacitance. The whole ``modulator_dc`` deck at tt then took 394 s
(6.6 core-minutes) with twelve other ngspice jobs on the eight cores, 10 % over the 6 core-minute
target of the design review (R8). The target is left as it is, and the run time is recorded in the
README.

Time step of the comparator offset search
-----------------------------------------
The first ``make offset_sweep`` ran ``comparator_offset`` with Gear steps, as the other short benches.
Samples 127 and 187 of 200 stopped with "timestep too small" at node ``p1``, at 58.02 and 8.02 clock
periods, each within the rising edge of P1, when the comparator decides. A run of sample 187 cut to
ten periods failed in the same place with Gear, also with the search's step-size function moved off
that edge, and ran through with trapezoidal steps. With trapezoidal steps, sample 69 of the next 200
stopped the same way at 64.02 periods. Each of these steps came where the search had brought the
input near the trip point. The bench had no load on P1 beyond the comparator's own clock gate; with
the 60 fF wire estimate that P1 carries in the top level (and in ``comparator_decide``), samples 69,
127 and 187 all ran through with trapezoidal steps, and so did sample 187 cut to ten periods with
Gear. Sample 1 moved by 29 uV between the Gear and the trapezoidal run, against a bracket of 7.8 uV.
The bench now holds that load and takes trapezoidal steps, and the 200 samples were run again.

Extraction of a leaf with its own netlist
-----------------------------------------
Once ``signoff/modulator.toml`` named the joined netlists as the leaves' extractions, ``signoff
extract`` on that file no longer wrote Magic's netlist: it checked the named file instead, and failed
where the file did not exist yet ("there is no file build/merged/ota1.spice"), or, with the schematic
named in its place, for holding no wiring capacitance. Magic's extraction of the two leaves now comes
from a configuration that names only their layouts, ``layout/leaves.toml``, which ``make extracted``
runs before the merge.

DC sweep of OTA2 on a second solution
-------------------------------------
The model's DC sweep of OTA2 in its phase 2 network ran from -2.6 to +2.6 V of drive in one pass. At
ss_hot X2 then stuck near +0.54 V for drives below -0.6 V, with the summing nodes at -0.7 V, which no
running integrator can reach: the first point converged on a second solution of the network and the
sweep followed it. Each sweep now starts at zero drive, where the operating point is the running one,
and runs outwards in two halves. Both OTAs then reach about 2 V of differential swing on each side
at every corner.

Transient of the model's OTA decks
----------------------------------
The step response in the same deck stopped at its first step with "timestep too small", with 1e12 H
in the fixture that holds the operating point. The deck now sets the fixture's inductance by a
parameter and lowers it to 1e6 H with ``alterparam`` before the transient, which moves less than 1 pA
in the 320 ns of the step.

A deck title read as an error
-----------------------------
The model's transistor run failed although ngspice ran through: the characterisation flagged every
log line that held the word "error", and the title of ``modulator_transfer`` ("ones-count error")
is echoed in the log. The check now looks for ngspice's own forms only (a line that begins with
"Error", "error:", "timestep too small", "simulation(s) aborted") besides the exit status.

Parameter names in Icarus
-------------------------
The model first matched each parameter name of its file in a ``case`` on a string, which Icarus
compiles and then stops on at run time ("%load/v error: Net arg not a signal?"). The names are now
compared in an ``if`` chain.

SFDR of the model against its stretch row
-----------------------------------------
The stretch row asks for 95 dB of SFDR. In every run of the model the largest in-band bin is not a
harmonic but a peak of the shaped quantization and circuit noise near the band edge (7.3 to 7.9
kHz). The ideal second-order loop alone, over 65,536 samples, gave 93.3 dB on average and 1.6 dB of
spread over twelve tones and phases. Each doubling of the record lowers every noise bin by 3 dB, so
we made three attempts with longer records, all at the four corners:

* 65,536 samples: 93.7 dB at tt, 94.0 to 96.3 dB at the others;
* 131,072 samples: 94.3 dB at tt, 95.0 to 95.3 dB at the others;
* 262,144 samples: 94.8 dB at tt, 97.6 to 98.4 dB at the others.

The ideal loop over 262,144 samples gives 100.2 dB, with its largest bin again a noise peak (7.3 kHz).
The model's circuit noise (kT/C and OTA1) raises the in-band floor by about 2 dB over quantization
alone, and at tt a noise peak stays above -101 dBFS.

Those attempts changed only the record, so we then looked at what the component is. We ran the model
at tt for 16 segments of 65,536 samples (a 1031.25 Hz tone, 33 cycles a segment) with two sets of
block parameters from tt runs, with the model's noise at two or three seeds and with it off, and the
model without a parameter file (the ideal loop, no noise). We averaged the segments' periodograms and
also took one periodogram of the whole 1,048,576 samples (1.95 Hz bins).

* The peaks between 7.3 and 8.0 kHz are noise. The largest bin there moved from segment to segment,
  and the averaged spectrum lay on the rising floor of the shaped noise. That is the peak the earlier
  records found with the 1007.8 Hz tone.
* The loop also makes tones of its own. In every run, the ideal loop included, the long periodogram
  shows the odd harmonics of the tone, the seventh (7218.75 Hz) the largest at -98.5 to -102.5 dBc
  over a floor near -105 dBc in its lobe, and the third near -105 dBc. They come from the single-bit
  quantizer, not from the circuit, because the ideal loop gives the same levels. In the average of 16
  periodograms the seventh harmonic sits in the band-edge floor: it stood 4.3 dB over its local median
  in the tt run of sign-off (seed 1), and under the floor for the other seeds.

The tones of the loop lie 3.5 to 7.5 dB below the 95 dB of the stretch row, so the circuit needs no
dither for them, which would cost in-band noise. ``model_sndr`` now reads SNDR and SFDR on the average of 16
periodograms of 65,536 samples, and SFDR is the tone over the largest in-band component as a tone
would show it, spur or floor, so that the noise peaks of one record no longer set it. It also prints
that component's frequency, its height over the bins around it and whether it stands above what the
average of noise would give. At tt the reading was 95.8 to 96.1 dB over three seeds of the second
parameter set (96.0 and 96.7 dB for the first), set by the band-edge floor or by the seventh harmonic.

Settling figure set by the bench's own edge
-------------------------------------------
``integrator1_settle`` changed U at 7.75 periods, inside the phase 2 that it measured, and the input
edge coupled through the open input switches. At ss_hot the error jumped to -0.27 % at 111 ns and came
back into the 0.1 % band at 112.5 ns, which was the figure printed, while the integrator itself had
settled in about 87 ns. U and D now change early in the phase 1 that samples them, and the measurement
fails if any source moves inside a measured phase 2. The schematic run now gives 82.2 ns at tt and
83.1 ns at ss_hot.

Nodes of the clock generator and DAC driver beyond the rails
------------------------------------------------------------
The new clock bench (``clock_phases``, the whole modulator for 19 cycles) found, at ff_cold, the reset
synchronizer's NMOS pass nodes 350 mV above AVDD and 206 mV below VSS, P2DB and P2NDB 126 and 160 mV
above AVDD, and P1T and P1I 235 and 92 mV below VSS while TEST disabled them. Each of those nodes was
left floating in some phase and moved by the clock edges through gate overlap. It also found that the
retimed reset forced D low at the CLK edge while P2 was still high, so P2D fell 0.1 ns after P2E
instead of about 2 ns. The DAC driver is now two static NAND2s (see the next note) and the clock
generator static throughout.

Floating stack node of the DAC driver's NAND2
---------------------------------------------
The first plain NAND2 put D on the NMOS next to VSS. With D low, the node between the two series
NMOS floated through phase 1, and the fall of D kicked it 350 mV below VSS at ff_cold until P2 rose
about 240 ns later. A 1 um PMOS from that node to AVDD, gated like the lower NMOS, now holds it. P2D
also lagged P2 by 0.56 ns at ss_hot, which added to the early-phase lead, so the output inverters
were made 8/4 um with a low threshold and the P2 PMOS 12 um (0.42 ns).

Drawing faults of the bias and the DAC driver
---------------------------------------------
- The ptap rings of both cells started on the edge of the ThickGateOx layer (TGO.a). The oxide now
  extends past every ring.
- The PMOS PCells' own pSD left 0.1 um notches between devices of different heights in the DAC driver
  (pSD.b). One pSD rectangle now covers the PMOS row.
- The DAC driver's mirrored NOT-D path took its strips in reversed order twice, because
  ``device(mirror=True)`` already orders them from the mirrored edge. LVS found P2ND and P2NDB without
  drains.
- At 30 um the DAC driver's stack-node PMOS band of one path overlapped the inverter's output band,
  which shorted two nets. The cell is now 32 um wide with the inverter placed on the axis.
- With the bias extracted, the loop benches stopped on a ``.nodeset`` of the divider tap ``xb1.cm1``:
  netgen had merged the series divider segments, and the taps came out of Magic under position names.
  Each tap now carries its schematic name as a text on Metal1 with no pin shape, which Magic keeps as
  the net's name without making it a port.
- The bias divider units are drawn as four rppd segments each, and every joint adds the model's end
  resistance, so each 230 um unit simulates about 0.36 % high. The divider ratio is kept because every
  unit is split alike.

A port and an inner net of one name
-----------------------------------
The clock generator called the rail of its P1T inverter ``test`` and its port ``TEST``. SPICE names are
case-insensitive, so both were one net, and the inverter meant to make the rail drove the TEST input
pin through the bench's 100 Ohm. It was found when the clock bench listed every net of the cell.

Clock generator made static
---------------------------
The repair of the clock generator met these faults, each found by ``clock_phases`` or LVS:

- RSTL rose at the CLK edge while P2 was still high, so D was forced low, and P2D fell, inside the tail
  of phase 2. RSTL is now the OR of a latch of RSTI open while P1 is high and a flip-flop that takes
  that latch at each P2 fall, so it rises at a P1 rise and falls just after a P2 fall. A latch open
  while P2 is high, tried first, let RSTL fall in the second half of the cycle, where the reset sweep's
  count would start one edge early.
- P1I and P1T took their PMOS sources from TEST rails, and set1 and set2 were held only through a
  resistor, so each floated in some phase. They are now static NOR2s.
- The node between the two PMOS of a NOR2 floated 0.2 to 0.32 V above AVDD after TEST edges at
  ff_cold. It is now a port of the gate, named for each instance so that the bench can save it, and an
  NMOS on the static input holds it at VSS.
- With the first inverter on ``lead1`` at a low threshold, the early-phase lead grew 1.7 times from
  ff_cold to ss_hot, more than the 2 to 4 ns window allows. That inverter now has a high threshold
  (4/40 um), and a slow stage on each early path, whose delay grows faster from ff_cold to ss_hot than
  the lead RC does, offsets the spread. Its first version (1/8 um) kicked its output 0.25 V below VSS
  through the gate area, and a 0.35 um width keeps that under 40 mV.
- After extraction the leads fell below 2 ns at tt, because 11 fF of wiring slowed the weak stage.
  Its load inverter was made larger and the stage shorter, and a 48 um gap resistor took back the
  0.7 ns that the extraction added to the gap.
- A top-plate via of a delay capacitor put its Metal4 pad on a Metal4 line, which shorted gap1 and gap2
  to P2 in LVS, and an added NMOS pushed the last section into the rail. Both were moved, and the
  cell is 86 um tall.

Run time and time step with the static clock generator
------------------------------------------------------
The static clock generator holds 134 transistors where the first held 61. In a 19-cycle run of the
modulator at tt (``rusage`` of ngspice on both schematics), the matrix load, which is the evaluation
of the models, took 94 s against 60 s, with 18 % more iterations. The 128-cycle runs take about
twice as long as before (recorded in the README).

The 128-cycle run at ss_cold with the drawn bias, clock generator and DAC driver then stopped at 29.8
us, at a P1 edge, with "timestep too small" at node ``vcm``. It stopped in the same way with the bias
as a schematic, and ran through with the clock generator or the DAC driver as a schematic. Gear
integration and a damped trapezoidal rule (``xmu=0.4``) stopped already in the power-up ramp, a larger
gmin changed nothing, and a 1 TOhm shunt moved the stop to 33.2 us. A 10 uV voltage tolerance
(``vntol=1e-5``) and a 5 ns largest step each ran through with the same ones and power (96 ones,
0.8415 mW). The 128-cycle decks now use ``vntol=1e-5``, which lies far below the millivolts that any
decision of those runs turns on.

In the next clean-clone run, ``model_match`` at ss_cold, which runs the ``modulator_transfer`` deck at
0.5 V, stopped the same way at 26.4 us, at a P1 edge, while ``modulator_dc`` at the same corner and
input ran through. A run from 26.25 us to the stop with every node saved showed the lead node of the
P1 path (``lead1``, behind its rppd resistor) falling at 0.4 V/ns and nothing else moving fast. Rerun
to 30 us, the deck stopped at 12.2 us with a 5 ns largest step, and ran through with Gear steps or
with a 0.2 us ramp; run whole, the 0.2 us ramp stopped at 52.3 us, while Gear ran through (96 ones,
931 s of CPU against about 600 s for the trapezoidal rule). With Gear steps and the 0.2 us ramp, all
seven runs of that deck in a sign-off run (the two of ``modulator_transfer`` and the five of
``model_match``) ran through with the counts of that run: 26, 65, and 96 at each of the five. The
deck now takes Gear steps and the 0.2 us ramp. ``modulator_dc`` stays on the trapezoidal rule, with
which it ran through at all four corners.

The kit's PCell library at the same time in two scripts
-------------------------------------------------------
A layout script started while another was importing the kit's PCell library stopped with
FileNotFoundError on ``/tmp/via_stack_code_pre.py``: the library writes its preprocessed modules
under fixed names into the temporary folder and deletes them after the import. ``layout/shapes.py``
now points the temporary folder at a fresh one for that import, because the planted layout faults
of the two sign-off configurations redraw the layout side by side.

Mismatch samples of the gain bench in the power-up ramp
-------------------------------------------------------
In the first clean-clone run with the drawn clock generator, 4 of the 50 mismatch samples of
``ota1_dc`` (7, 12, 28 and 40) stopped with "timestep too small" at node ``vcm`` 0.31 to 0.33 us into
the power-up ramp, at about 1.07 V of AVDD. A run of sample 7 to that time with every node saved
showed the synchronizer's latches still resolving (``reset_late`` held at 0.51 V); in sample 43 of a
later run, the first phase 2 was switching on there. Three changes each ran the stopped samples
through and was undone when a further run (the 50 samples again, or the next clean-clone run) had
other cases stop in the same way:
the damped trapezoidal rule (``xmu=0.4``: sample 14 stopped), the clock held low until the ramp ended
(sample 43 stopped, and ``integrator_start`` at tt at 17.1 us), and a 10 pF capacitor on VCM (samples
5, 7, 20 and 22 stopped, and ``integrator_start`` at ss_cold at 16.1 us). A 10 uV voltage tolerance
did not run sample 7 through. Gear integration ran every stopped case through (samples 5, 7, 14, 20,
22 and 43, and both ``integrator_start`` runs), with the offsets of the trapezoidal runs within 0.1
uV, at about a quarter more time, and ``ota1_dc`` went back to Gear. The next clean-clone run then
lost samples 6, 13, 29 and 41 in the same way, 0.31 to 0.35 us into the ramp. A run of sample 13 to
its stop with every node saved showed the reset synchronizer's slave latch at its balance point (RSTI
at 0.62 V and RSTIB at 0.65 V with AVDD at 1.1 V) and integrator 1's reset switches half on. Every stop
of this bench has fallen there, in the first phase 2 of the ramp, where the clock generator's latches
resolve slowly at a supply near the devices' thresholds; a mismatch sample only shifts that moment.

We then screened changes on the start alone, the deck cut to 1.0 or 1.6 us, over the fixed seeds
of sign-off's samples (1 to 50):

* Gear, as in that run: samples 6, 13, 29 and 41 stopped, the same four as in sign-off;
* Gear with ``itl4=200``, or with ``gmin=1e-10``, tried on those four: all four stopped again
  (a 1 ns largest step and a 3 us ramp ran the four through, and were not taken further because each
  lengthens every run);
* Gear with ``vntol=1e-5``: five others stopped (10, 18, 27, 36 and 49);
* Gear with ``abstol=1e-10 vntol=1e-5``: sample 11 stopped;
* Gear with a 100 GOhm shunt on every node (``rshunt=1e11``): none of the 50, but 5 of seeds 51 to
  150 stopped;
* a 0.2 us ramp, so that AVDD is up before the first fall of CLK: none of seeds 1 to 150 stopped, in
  Gear or in trapezoidal steps.

``ota1_dc`` now ramps its sources in 0.2 us and is back on the trapezoidal rule. Its 54 runs of that
sign-off run, rerun whole with those two changes from the same netlists, all ran through; over the
50 that had run in both, the gain moved by at most 0.05 dB and the offset by at most 0.07 uV. The
other transient benches keep their decks, in which they ran through (``integrator_start`` its 5 us
ramp, which the start-up row is about), but for ``modulator_transfer`` (see "Run time and time step
with the static clock generator"); they simulate no mismatch, so each run repeats exactly.

Operating point of the model's OTA decks with the drawn bias
-------------------------------------------------------------
In the same run, ``model_sndr`` and ``model_match`` stopped at ss_cold: the DC sweep of OTA1's deck
began on a point with VBN at -0.82 V and both outputs at the rail (gain 7e-6). The starting guess
that the deck shared with the loop benches held the bias's named nodes, but Newton, gmin and source
stepping all failed from it with the drawn bias, and the transient fallback ended on that point.
Without any guess for the bias and the OTA, the solver found the running point of both OTA decks at
all four corners with no warning. The step transient of the same deck then failed at its first step
at ss_cold ("timestep too small" at ``vcm``), from a starting point that agreed with the guessed one
to 1e-14 A, while it ran with the guess. The trapezoidal rule, a 10 uV voltage tolerance, a
largest step of 0.05 ns and tighter charge and current tolerances all failed the same way; a 1 GOhm
shunt ran but moved the outputs by 26 mV. With the fixture's inductors at 1e4 H instead of 1e6 H the
step runs; they move less than 10 pA in the 320 ns of the step.

In the next clean-clone run the planted fault ``integrator2_extra_sampling_unit``, which adds a Cs2
unit a side to the load of OTA1's deck, was not judged: OTA1's deck failed its operating point at
ss_cold (gmin stepping, source stepping and the transient fallback all failed) and its first step
at ss_hot ("timestep too small" at 0.2 ps). Rerun by hand, the same decks failed the same way, and
so did the first step at ss_hot with the trapezoidal rule, with 1e2 or 1e8 H in the fixture, or
with the largest step at 0.02 ns. A starting guess for the nodes of the integrator's own loop only
(the summing nodes at 1.0 V, the outputs at 1.5 V, CMC at 1.07 V), none for the bias, ran OTA1's
and OTA2's decks with and without the fault at all four corners, each operating point by gmin
stepping. Without the fault, the transfer tables came out as before within 11 nV and the noise
spectra within 0.01 %. Both decks now carry that guess.

Time step of the reset sweep with the five drawn leaves
--------------------------------------------------------
``make reset_sweep`` at commit 7bae6f7 ran ``modulator_dc``'s deck at 28 RST edges and corners, and 5
of the runs stopped with "timestep too small" at node ``vcm``, between 11.7 and 53.2 us: one of the
16 at tt and four of the six at ss_cold, while all six at ff_cold ran through. It is the stop that
``modulator_transfer``'s deck met at ss_cold, and every run that ran through counted 96. Not mended
yet: Gear steps and a 0.2 us ramp, which mended ``modulator_transfer``, would move the sign-off runs
of ``modulator_dc`` too, and need a clean-clone run of their own (pending list).

Release of the retimed reset in the supply ramp
------------------------------------------------
``make crossings`` at commit 7bae6f7 found no delay for the -1 mV decision of ``comparator_decide`` at
ff_cold and ``ff_cold_3v6_wcs``, both at 3.6 V, though every decision was right. The measurement took
the release of RSTL as its first fall through half of the final AVDD; at 3.6 V, RSTL rises with
AVDD in the ramp and touched 1.8 V for 0.2 ns at 495 ns, so the decisions were counted from the
first cycle, and the -1 mV decision picked was one that left D low. The release is now the first
fall once AVDD has reached 99 % of its final level, with unit tests of a dip in the ramp and of a
reset that falls only there. Read again with it, the two 3.6 V runs give 0.99 ns, and the comparator
offset searches of the clean-clone run (the model's characterisation, which shares the measurement)
give the same offset and hysteresis at all four corners as before. The reset sweep's count took the
first fall of RSTL by a copy of the same rule; it now takes the release from the same helper, and its
23 tables of commit 7bae6f7 read again give the same figures.
