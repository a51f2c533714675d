Comparator input offset and hysteresis by two binary searches in one run, at the X2 common mode
.param period=488.28125n ramp=1u prime=0.3 first_step=64m steps=15

* SUPPLIES
* Every source ramps up with AVDD and the transient starts from zero (uic), because the SR latch has no
* unique operating point.
VAVDD avdd 0 PWL(0 0 {ramp} {vdd})
VDVDD dvdd 0 PWL(0 0 {ramp} {vddd})

* BENCH PHASES
* P1, P2 and RSTL as the drawn clock generator drives them at tt into the top-level loads (clock_phases),
* edges included: a full-swing ramp a fixed time after each edge of CLK. The generator itself would
* triple the run time. RSTL falls after the P2 fall of the fifth rising edge, before the first decision
* of the schedule.
.param p1_start=10.74n p1_rise=1.06n p1_fall=2.47n p1_end=248.73n
+ p2_start=255.21n p2_rise=1.03n p2_fall=2.47n p2_end={period+4.16n}
VP1U p1_unit 0 PULSE(0 1 {p1_start} {p1_rise} {p1_fall} {p1_end-p1_start-p1_rise} {period})
BP1 p1_source 0 V=v(p1_unit)*v(avdd)
RP1 p1_source p1 100
VP2U p2_unit 0 PULSE(0 1 {p2_start} {p2_rise} {p2_fall} {p2_end-p2_start-p2_rise} {period})
BP2 p2_source 0 V=v(p2_unit)*v(avdd)
RP2 p2_source p2 100
VRSTLU rstl_unit 0 PWL(0 1 {5*period+6.45n} 1 {5*period+6.70n} 0)
BRSTL rstl_source 0 V=v(rstl_unit)*v(avdd)
RRSTL rstl_source rstl 100

* SCHEDULE
* Four decisions a step: +prime, the search after a high decision, -prime, the search after a low one.
* The prime sets the SR latch, so each search sees the same previous decision every time. Each input is
* selected from the phase 2 before its decision.
VSELH select_high 0 PULSE(0 1 {4.75*period} 2n 2n {period-2n} {4*period})
VSELA select_after_high 0 PULSE(0 1 {5.75*period} 2n 2n {period-2n} {4*period})
VSELL select_low 0 PULSE(0 1 {6.75*period} 2n 2n {period-2n} {4*period})
VSELB select_after_low 0 PULSE(0 1 {7.75*period} 2n 2n {period-2n} {4*period})

* SEARCHES
* Each search level is held on 1 pF. A 20 ns current pulse in the phase 2 after its decision moves it
* against the decision by first_step, halved at every step; the pulse's area is 22 ns with its edges.
* A larger capacitor holds so much charge that its rounding noise sets the time step.
VUPA update_after_high 0 PULSE(0 1 {6.55*period} 2n 2n 20n {4*period})
VUPB update_after_low 0 PULSE(0 1 {8.55*period} 2n 2n 20n {4*period})
CSA search_after_high 0 1p
CSB search_after_low 0 1p
* A parameter in braces enters a B source as text, so each one stands in its own parentheses.
BSA 0 search_after_high I=v(update_after_high)*({1p*first_step/22n})*pow(2, -floor((time-({6*period}))/({4*period})))
+ *(v(d) > v(avdd)/2 ? -1 : 1)
BSB 0 search_after_low I=v(update_after_low)*({1p*first_step/22n})*pow(2, -floor((time-({8*period}))/({4*period})))
+ *(v(d) > v(avdd)/2 ? -1 : 1)

* INPUT AT VCM
BDIFF difference 0 V=({prime})*(v(select_high)-v(select_low))
+ +v(search_after_high)*v(select_after_high)+v(search_after_low)*v(select_after_low)
BINP inp_source 0 V=(1.5+v(difference)/2)*min(time/({ramp}), 1)
RINP inp_source inp 100
BINN inn_source 0 V=(1.5-v(difference)/2)*min(time/({ramp}), 1)
RINN inn_source inn 100

* COMPARATOR AND ITS NEXT STAGES
XQ avdd 0 inp inn p1 rstl d db comparator
XDAC avdd 0 p2 d p2d p2db p2nd p2ndb dac_driver
XO dvdd 0 db dout output_inverter
CDOUT dout 0 20f $ counter input

* LOADS OF THE TOP LEVEL
XWX2P inp 0 cparasitic c=15f $ estimate: X2 to the comparator, as in the top level
XWX2N inn 0 cparasitic c=15f $ estimate, as XWX2P
XWP1 p1 0 cparasitic c=60f $ estimate: the P1 wire of the top level, as in comparator_decide

* Trapezoidal steps at reltol 1e-4. Without the wire load on P1, three runs of 400 stopped with
* "timestep too small" at a P1 edge (see the design failure notes).
.options method=trap reltol=1e-4
.tran 0.05n {(5.45+4*steps)*period} 0 5n uic

.control
save v(p1) v(rstl) v(d) v(inp) v(inn) v(avdd)
run
set wr_singlescale
set wr_vecnames
wrdata comparator_offset.txt v(p1) v(rstl) v(d) v(inp) v(inn) v(avdd)
.endc
