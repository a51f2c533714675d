Sweeps outside CI
=================

The sign-off configuration holds every row at the four corners of the locked limits (tt, ss_hot,
ss_cold and ff_cold). Three make targets take the design further, outside CI: the shortest bench of
each block at the crossings of the specification's ranges, the mismatch spread of the OTA1 and
comparator offsets, and the release of RST at every point of the clock cycle. They run from the
configuration ``benches/sweeps.toml``, which includes the sign-off configuration whole (its library,
drawn leaves, ngspice settings, benches and rows) and adds the crossing corners, four benches and
their project rows.

The crossings and the reset sweep simulate the five drawn leaves from their extraction (``make
extracted``: Magic's netlist with the fingers of each device joined), as the sign-off runs do, and
every other block from its schematic with estimated wire loads. The offset spreads run the
schematics (``--schematic``): the 500-sample run was made before the extracted leaves were part of
this configuration, and was not repeated on them. The sign-off run gives 50 samples of the extracted
leaves. All runs use ngspice with the PDK's models. Each make target runs at most four single-threaded ngspice
processes at once (``-j 4``), and each keeps its runs in its own folder under ``build/sweeps``.

Comparator testbench
--------------------

``comparator_decide`` drives the comparator as the modulator does. Its clock is P1 from the clock
generator, and RSTL is the generator's retimed reset. P1 carries the 60 fF wire estimate of the top
level and 12 um of NMOS gate for the phase 1 switches of both integrators. D drives the DAC driver
and DB the output inverter on DVDD with its 20 fF, and each input has the 15 fF estimate of X2. The
inputs sit at 1.5 V, the output common mode of integrator 2, and are fed through 100 Ohm with 2 ns
edges. RSTL falls at the fifth rising edge of CLK, and the comparator decides -1, +1 and -1 mV at
the fifth, sixth and seventh. The first decision leaves D low, so the two that follow both move D
and DB.

The bench prints each decision and the time from P1 crossing half of AVDD to D and DB crossing half
of AVDD. The inputs are read 2 ns before each P1 edge, because the latch kicks them back through
their 100 Ohm sources during the edge. Two project rows hold the bench: no wrong decision
(``comparator_decisions``), and at most 20 ns of delay (``comparator_delay``), the first-cut target
of the comparator at 1 mV.

Its figures at the crossings and at the four sign-off corners are under "Crossings of the ranges".

Crossings of the ranges
-----------------------

The four corners of the locked limits pair slow transistors with slow passives and fast with fast.
We ran the shortest bench of each block once at four corners that pair them the other way, or put
the fast transistors at the low supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - AVDD
     - DVDD
     - Temperature
     - res, cap, hbt
   * - ``ss_cold_bcs``
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - ``ff_hot_3v0_wcs``
     - ff
     - 3.0 V
     - 1.08 V
     - 125 C
     - wcs
   * - ``ff_cold_3v6_wcs``
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C
     - wcs
   * - ``ss_hot_bcs``
     - ss
     - 3.0 V
     - 1.08 V
     - 125 C
     - bcs

``make crossings`` runs::

    signoff sim benches/sweeps.toml -j 4 ota1_dc integrator1_loop integrator2_loop integrator_start \
        integrator1_settle comparator_decide modulator_dc \
        --corner ss_cold_bcs,ff_hot_3v0_wcs,ff_cold_3v6_wcs,ss_hot_bcs --samples 0 --out build/sweeps/crossings
    signoff sim benches/sweeps.toml -j 4 comparator_decide --corner tt,ss_hot,ss_cold,ff_cold --samples 0 \
        --out build/sweeps/comparator_corners

The tables below come from those two commands at commit 7bae6f7, started side by side here with five
and three jobs (the job count changes no figure), with the five drawn leaves extracted and the static
clock generator. The first start of the second command failed at once on every corner ("there is no
file build/merged/clock_generator.spice", while the file was there); started again alone after the
first had begun, it ran. An earlier run, at commit 30cc649 with the first clock generator, is replaced
by this one.

Every row that was measured holds at every crossing. The worst figure of each row, and where it
falls:

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - Worst at the crossings
     - Range over the four
   * - ``ota1_gain`` (``ota1_dc``)
     - at least 60 dB
     - 80.3 dB at ``ss_hot_bcs``
     - 80.3 to 89.2 dB
   * - ``ota1_gain_span`` (``ota1_dc``)
     - at least 0.69 V
     - 0.7132 V at ``ss_cold_bcs``
     - 0.7132 to 0.7144 V
   * - ``ota1_offset_nominal`` (``ota1_dc``)
     - at most 50 uV
     - 5.33 uV at ``ss_cold_bcs``
     - 0.30 to 5.33 uV
   * - ``integrator1_pm`` (``integrator1_loop``)
     - at least 55 deg
     - 86.7 deg at ``ff_cold_3v6_wcs``
     - 86.7 to 90.5 deg
   * - ``integrator2_pm`` (``integrator2_loop``)
     - at least 55 deg
     - 89.1 deg at ``ff_cold_3v6_wcs``
     - 89.1 to 91.5 deg
   * - ``cmfb_start`` (``integrator_start``)
     - at most 50 mV
     - 13.3 mV at ``ff_cold_3v6_wcs``
     - 9.5 to 13.3 mV
   * - ``integrator1_settle`` (``integrator1_settle``)
     - at most 220 ns
     - 84.4 ns at ``ff_cold_3v6_wcs``
     - 74.9 to 84.4 ns
   * - ``integrator1_settle_edge`` (``integrator1_settle``)
     - at most 220 ns
     - 84.6 ns at ``ff_cold_3v6_wcs``
     - 73.1 to 84.6 ns
   * - ``clock_gap`` (``integrator1_settle``)
     - 3 to 8 ns
     - 4.55 ns at ``ss_cold_bcs``
     - 4.55 to 5.98 ns
   * - ``ones_count`` (``modulator_dc``)
     - 93 to 99
     - 96 at every crossing
     - 96 at all four
   * - ``power`` (``modulator_dc``)
     - at most 2.3 mW
     - 1.149 mW at ``ff_cold_3v6_wcs``
     - 0.829 to 1.149 mW
   * - ``comparator_decisions`` (``comparator_decide``)
     - no wrong decision
     - none
     - none
   * - ``comparator_delay`` (``comparator_decide``)
     - at most 20 ns
     - 2.16 ns at ``ss_hot_bcs``
     - 0.99 to 2.16 ns

The lowest gain, 80.3 dB, comes with slow transistors and fast passives when hot, 4.8 dB under the
lowest of the four sign-off corners. In the step from the edge of the swing the first kick took X1
to -1.35 V at ``ff_cold_3v6_wcs``, with each output kept between 0.80 and 2.15 V, and it settled in
84.6 ns. Every crossing counts the ideal 96 ones.Power and ``ones_count`` are printed at every corner here, although the
specification bounds power at the typical corner only.

At the four corners of the sign-off configuration, ``comparator_decide`` alone gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision on +1 mV, D and DB
     - Delay to D, DB
     - Decision on -1 mV, D and DB
     - Delay to D, DB
   * - tt
     - 1, 0
     - 1.00, 1.26 ns
     - 0, 1
     - 1.39, 1.03 ns
   * - ss_hot
     - 1, 0
     - 1.54, 1.95 ns
     - 0, 1
     - 2.15, 1.58 ns
   * - ss_cold
     - 1, 0
     - 1.00, 1.30 ns
     - 0, 1
     - 1.43, 1.02 ns
   * - ff_cold
     - 1, 0
     - 0.72, 0.90 ns
     - 0, 1
     - 0.99, 0.74 ns

On 1 mV of either sign the comparator decides right at every corner and crossing, with D and DB at
half the rail at most 2.16 ns after the P1 edge, against the 20 ns of the project row and the 236 ns
phase. As first run, the measurement found no delay for the -1 mV decision at ff_cold and at
``ff_cold_3v6_wcs``, both at 3.6 V: it took the release of RSTL as its first fall through half of the
final AVDD, and at 3.6 V RSTL, rising with AVDD in the ramp, touches 1.8 V for 0.2 ns at 495 ns, so
the decisions were counted from the first cycle. The measurement now takes the first fall once AVDD
is up, and the 3.6 V figures above are those of the same two runs read again with it (``post.py
comparator_decide`` in each run folder); the other six did not change.

Offset spreads
--------------

OTA1
~~~~

``ota1_offset`` is ``ota1_dc`` cut to the cycles that the offset needs. It holds the same circuit in
the same order, so a sample number draws the same mismatch in both (samples 1 to 3 of both benches on
the schematic at tt gave -0.213, -0.862 and -1.493 mV, equal within 0.5 uV; ``signoff sim
benches/sweeps.toml --schematic ota1_dc --corner tt --samples 3`` against the 500-sample run below), and the same reset, released
inside the seventh phase 2 with the common-mode loops settled. D is held low, and the input takes X1
to -0.14 V in the first cycle after reset (``ota1_dc`` steps to -0.144 V) and to +0.14 V in the second. The
offset is the virtual ground on the straight line through these two phase 2 samples, at zero output,
as ``ota1_dc`` extrapolates its eleven samples from -0.72 to +0.72 V. The run is 9.2 clock periods
against 22.2. Without mismatch and with the extracted leaves, the two benches' offsets differ by 0.3 to
1.0 uV at tt and at the four crossings, against a sigma of about 670 uV. That comparison ran, after
``make extracted``::

    signoff sim benches/sweeps.toml -j 4 ota1_offset --corner ss_cold_bcs,ff_hot_3v0_wcs,ff_cold_3v6_wcs,ss_hot_bcs,tt \
        --samples 0 --out build/sweeps/ota1_offset_corners

against ``ota1_dc`` in the crossings run and in the sign-off run of the README.

``make offset_sweep`` ran::

    signoff sim benches/sweeps.toml --schematic -j 4 ota1_offset --corner tt --out build/sweeps/ota1_offset

on 500 fixed-seed mismatch samples at tt (samples 1 to 500 of signoff's numbering), on the schematics,
and ``python3 benches/post.py samples build/sweeps/ota1_offset/spec/ota1_offset vos_mv`` gave:

.. list-table::
   :header-rows: 1

   * - Offset of OTA1 in the running integrator
     - Sigma
     - Mean
     - Worst sample
     - Range
   * - 500 samples, schematic (this run)
     - 0.668 mV
     - -0.029 mV
     - -2.163 mV (sample 364)
     - -2.163 to +1.888 mV
   * - 50 samples, extracted leaves (``ota1_dc`` in the sign-off run of the README)
     - 0.579 mV
     - +0.189 mV
     - +1.476 mV (sample 31)
     - -0.958 to +1.476 mV

The project row ``ota1_offset_500`` (sigma at most 1.5 mV, the locked limit of ``ota1_offset``) is met,
and the sigma lies under the 1.0 mV of the stretch row. Over the 500 samples the gain in the same run
spread from 87.24 to 87.88 dB, and the input common mode from 1.208 to 1.218 V. The sigma of 500
samples has a standard error of about 3 %, and that of 50 samples about 10 %: the 0.74 mV of the
50 schematic samples in earlier sign-off runs and the 0.58 mV of the extracted ones lie within about
1.1 and 1.3 of those errors of this figure.

Comparator
~~~~~~~~~~

``comparator_offset`` finds the input at which the comparator turns D high by two binary searches in
one run, so each sample keeps its mismatch throughout. The decisions come in groups of four: +0.3 V,
the search after a high decision, -0.3 V, and the search after a low one. The large inputs set the SR
latch, so each search always follows the same previous decision, and the difference of the two trip
points is the hysteresis. Each search starts at zero and moves its input against each decision by
64 mV, halved at every step, through a behavioural source charged in the phase 2 after its decision.
Fifteen steps reach plus or minus 128 mV and leave a bracket of 7.8 uV. The trip point of a search is
the middle of the bracket between the highest input decided low and the lowest decided high, and a
decision that contradicts the others fails the run.

P1, P2 and RSTL come from bench sources with the edges that the clock generator gives at tt into the
loads of ``comparator_decide`` (P1 rising over 0.66 ns 9.7 ns after the CLK edge), and P1 carries the
60 fF wire estimate of the top level. With the generator
itself a sample took five times as long. The sign of the offset is that of the input at which D
turns high: a comparator with an offset of +2 mV decides high above +2 mV. The nominal comparator
(no mismatch, ``--samples 0``, folder ``build/sweeps/comparator_nominal``) gives an offset of
+0.005 mV and a hysteresis of -0.029 mV, under four widths of the bracket.

``make offset_sweep`` then ran::

    signoff sim benches/sweeps.toml --schematic -j 4 comparator_offset --corner tt --out build/sweeps/comparator_offset

on 200 fixed-seed mismatch samples at tt. Sample 77 stopped with "timestep too small" at node
``p1`` at 62.02 clock periods, inside a P1 edge, so signoff reports the project row
``comparator_offset_200`` as not measured. This is the third 200-sample run of the bench; the first
two lost samples 127 and 187, and sample 69, in the same way (design failure notes, time step of the
comparator offset search), and the bench was mended after each. The run stays as it is, with its miss
listed here: the bench is outside CI, and the figures below come from the other 199 samples, read
from their post logs with the same spread as ``post.py samples`` (which refuses a folder with a
missing sample):

.. list-table::
   :header-rows: 1

   * - Comparator, 199 samples at tt
     - Sigma
     - Mean
     - Worst sample
     - Range
   * - Offset
     - 8.73 mV
     - -0.05 mV
     - -25.10 mV (sample 187)
     - -25.10 to +17.84 mV
   * - Hysteresis (trip after a low decision less trip after a high one)
     - 0.008 mV
     - -0.024 mV
     - -0.061 mV (sample 186)
     - -0.061 to +0.001 mV

The sigma is under the 21 mV of the stretch row, a third of the 64 mV that the search reaches, and
the worst sample lies within the search's plus or minus 128 mV. The bracket was 7.80 to 8.68 uV wide.
Referred to the input of the modulator, the comparator's offset is divided by the gain of the two
integrators. The model takes the nominal offset and hysteresis of each corner from the same
search, with 11 steps, in ``model_sndr`` and ``model_match``. Missed case: sample 77 of
``comparator_offset``, timestep too small; not mended.

Reset edge
----------

The runs below were made at commit 7bae6f7, with the static clock generator and the five drawn leaves
(OTA1, integrator 1's network, the bias, the clock generator and the DAC driver) extracted, and
integrator 2, the comparator and the output inverter from their schematics. An earlier sweep, at
commit 30cc649 with the first clock generator, is replaced by this one.

RST is retimed inside the IP. A flip-flop of the clock generator takes RST at each CLK rise and
releases the integrators (RSTI) there. RSTL, which holds D low, is the OR of a latch of RSTI open
while P1 is high and a flip-flop that takes that latch at each P2 fall, so it falls just after the
next P2 fall, and the comparator makes the first counted decision at the P1 edge that follows. The
count must therefore start at the fall of RSTL, wherever RST falls.

``modulator_dc`` takes the RST edge as the parameter ``rst_edge``, the start of its 2 ns fall in clock
periods from the start of the run. Its default of 6.75 (inside a phase 2) is the edge of the sign-off
runs, which are unchanged. The bench ``reset_sweep`` runs that deck with ``--at rst_edge=...`` and
its own measurement, which reads ``xdut.rstl``, counts the 128 bits that follow the decision at the
CLK edge just before RSTL falls, and samples each at the falling CLK edge as the counter does. It
also prints the longest time that DOUT spends between 10 and 90 % of DVDD from the RST edge to the
end of the count, and the number of counted bits that lie between those levels when sampled. Three
project rows hold each case: 93 to 99 ones (``reset_count``), no bit between levels
(``reset_dout_sampled``) and no stay between levels longer than 5 ns, the edge target of the output
inverter (``reset_dout_edge``).

``make reset_sweep`` runs the 16 edges at tt and the six nearest the CLK rise and the phase edges at
ss_cold and ff_cold, with these two commands, which were started side by side here rather than one
after the other::

    signoff sim benches/sweeps.toml -j 4 reset_sweep --corner tt --at rst_edge=6.0246,...,7.0246 \
        --out build/sweeps/reset_tt
    signoff sim benches/sweeps.toml -j 4 reset_sweep --corner ss_cold,ff_cold \
        --at rst_edge=6.5041,6.5246,6.9980,7.0020,7.0082,7.0246 --out build/sweeps/reset_corners

The place of the RST edge is given as the time from the last CLK rise to RST crossing half of AVDD,
in a cycle of 488.3 ns whose CLK falls at 244.1 ns. "Edges" is the number of CLK rises after the RST
edge up to the start of the count. "Stopped" marks a run that ngspice stopped (see below).

.. list-table::
   :header-rows: 1

   * - ``rst_edge``
     - RST after the CLK rise
     - Where
     - Edges tt, ss_cold, ff_cold
     - Ones tt, ss_cold, ff_cold
   * - 6.0246
     - 12.0 ns
     - early phase 1
     - 2
     - 96
   * - 6.25
     - 122.1 ns
     - middle of phase 1
     - 2
     - 96
   * - 6.5041
     - 246.1 ns
     - CLK low, P1 still high
     - 2, stopped, 2
     - 96, stopped, 96
   * - 6.5143
     - 251.1 ns
     - the gap
     - 2
     - 96
   * - 6.5246
     - 256.1 ns
     - start of phase 2
     - 2, stopped, 2
     - 96, stopped, 96
   * - 6.75
     - 366.2 ns
     - middle of phase 2 (the sign-off edge)
     - 2
     - 96
   * - 6.9918, 6.9959
     - 484.3, 486.3 ns
     - the last 4 ns before CLK rises
     - 2
     - 96
   * - 6.9980
     - 487.3 ns
     - 1 ns before CLK rises
     - 2, stopped, 2
     - 96, stopped, 96
   * - 7.0
     - 488.27 ns
     - 0.01 ns before CLK rises
     - 3
     - 96
   * - 7.0020
     - 1.0 ns
     - just after the CLK rise
     - 2, 2, 2
     - 96, 96, 96
   * - 7.0041
     - 2.0 ns
     - early phase 1
     - stopped
     - stopped
   * - 7.0061
     - 3.0 ns
     - early phase 1
     - 2
     - 96
   * - 7.0082
     - 4.0 ns
     - early phase 1
     - 2, stopped, 2
     - 96, stopped, 96
   * - 7.0123
     - 6.0 ns
     - early phase 1
     - 2
     - 96
   * - 7.0246
     - 12.0 ns
     - early phase 1, one cycle on
     - 2, 2, 2
     - 96, 96, 96

Every case that ran counts 96 from its first counted decision, the ideal count, at every corner run.
No counted bit of DOUT lay between 10 and 90 % of DVDD when sampled, and the longest time DOUT spent
between those levels was its own edge: 0.43 ns at tt, 0.90 ns at ss_cold and 0.26 ns at ff_cold,
against the 5 ns of the project row. An RST edge 1 ns or more before the CLK rise is taken at that
rise; one that crosses half of AVDD 0.01 ns before the rise is taken one cycle later (three edges to
the count). Either way the count starts at the decision that follows the fall of RSTL.

Missed cases, not mended: 5 of the 28 runs stopped with "timestep too small" at node ``vcm``, between
11.7 and 53.2 us: at tt the edge 7.0041, and at ss_cold the edges 6.5041, 6.5246, 6.9980 and 7.0082.
They run the deck of ``modulator_dc``, on the trapezoidal rule, which runs through at the sign-off
edge at every corner. The same stop met the deck of ``modulator_transfer`` at ss_cold and was mended
there by Gear steps and a 0.2 us ramp (design failure notes); the same change to ``modulator_dc`` is
open (pending list, reset_sweep_stops).
