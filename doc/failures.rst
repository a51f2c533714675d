Design failures
===============

Each note gives what failed, its cause and the fix. All runs are schematic runs in ngspice with the
PDK's models.

Operating point of the clock generator
--------------------------------------
The first transient of the integrator bench stopped before it began: gmin stepping, source stepping
and the transient operating point all failed, with every node at NaN. The non-overlap latches of the
clock generator and the flip-flops of the reset synchronizer are bistable, so a DC solution is not
unique, and the switched-capacitor nodes have no DC path at all. Every transient bench now starts
from zero (``uic``) with AVDD, DVDD, the references, IREF and CLK ramping up together in the first
microsecond, as on the chip. RST is held for ten cycles after the ramp so that the common-mode loops
settle before the integrators are released.

Time step too small at the VCM pin
----------------------------------
With ``reltol=1e-3`` and Gear integration the 128-cycle modulator run stopped at 12 to 17 us with
"timestep too small" on the node ``vcm``, where the 100 Ohm source meets the sampling switches and
the CMFB capacitors. The PDK's MIM model puts 55 mOhm in series with each unit, which makes that node
very stiff at a switching edge. Trapezoidal integration with a 1 TOhm shunt on every node
(``rshunt=1e12``, 1 pA at 1 V) runs through at the same tolerance. The shunt moves no figure that we
measure. The gain bench keeps Gear at ``reltol=1e-5``, because it resolves microvolt steps on the
summing node.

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
transistors. The clock generator and DAC driver were redrawn with fewer devices, and the 128-cycle
benches run with trapezoidal integration at ``reltol=1e-3`` (see above).
