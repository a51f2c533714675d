Comparator decisions on plus and minus 1 mV at the X2 common mode, with delays from the phase 1 edge
.param period=488.28125n ramp=1u vin=1m

* SUPPLIES
* Every source ramps up with AVDD and the transient starts from zero (uic), because the latches of the
* clock generator have no unique operating point.
VAVDD avdd 0 PWL(0 0 {ramp} {vdd})
VDVDD dvdd 0 PWL(0 0 {ramp} {vddd})

* CLOCK AND CONTROLS
* RSTL falls at the fifth rising edge of CLK, and the comparator decides at the fifth, sixth and seventh.
VCLKU clk_unit 0 PULSE(0 1 0 2n 2n {period/2-2n} {period})
BCLK clk_source 0 V=v(clk_unit)*v(avdd)
RCLK clk_source clk 100
VRSTU rst_unit 0 PWL(0 1 {3.75*period} 1 {3.75*period+2n} 0)
BRST rst_source 0 V=v(rst_unit)*v(avdd)
RRST rst_source rst 100
VTEST test_source 0 0
RTEST test_source test 100

* INPUT
* Minus, plus, then minus again, each changed inside the phase 2 before its decision. The first decision
* leaves D low, so the plus and minus decisions that follow both move D.
VINP inp_source 0 PWL(0 0 {ramp} {1.5-vin/2} {5.75*period} {1.5-vin/2} {5.75*period+2n} {1.5+vin/2}
+ {6.75*period} {1.5+vin/2} {6.75*period+2n} {1.5-vin/2})
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} {1.5+vin/2} {5.75*period} {1.5+vin/2} {5.75*period+2n} {1.5-vin/2}
+ {6.75*period} {1.5-vin/2} {6.75*period+2n} {1.5+vin/2})
RINN inn_source inn 100

* COMPARATOR WITH ITS CLOCK AND NEXT STAGES
XCK avdd 0 clk rst test p1 p1b p1e p1eb p2 p2b p2e p2eb p1i p1ib p1t p1tb rsti rstib rstl clock_generator
XQ avdd 0 inp inn p1 rstl d db comparator
XDAC avdd 0 p2 d p2d p2db p2nd p2ndb dac_driver
XO dvdd 0 db dout output_inverter
CDOUT dout 0 20f $ counter input

* LOADS OF THE TOP LEVEL
* P1 also drives the phase 1 switches of both integrators, 12 um of NMOS gate in all.
XP1SW 0 p1 0 0 sg13_hv_nmos w=12u l=0.45u $ gate load of the phase 1 switches in both integrators and their CMFB, channel to ground as the heaviest case
XWP1 p1 0 cparasitic c=60f $ estimate: P1 along both integrators, as in the top level
XWX2P inp 0 cparasitic c=15f $ estimate: X2 to the comparator, as in the top level
XWX2N inn 0 cparasitic c=15f $ estimate, as XWX2P

.options method=gear reltol=1e-4
.tran 0.05n {7.45*period} 0 0.5n uic

.control
save v(p1) v(rstl) v(d) v(db) v(inp) v(inn) v(avdd)
run
set wr_singlescale
set wr_vecnames
wrdata comparator_decide.txt v(p1) v(rstl) v(d) v(db) v(inp) v(inn) v(avdd)
.endc
