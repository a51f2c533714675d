Modulator ones-count error at a DC input and with TEST asserted, from reset
.include ../cells/modulator.spice
.include ../cells/integrator1.spice
.include supplies.spice
.param vin=-0.6 test=0

* A ramp of 0.2 us, as in ota1_dc: AVDD is up before the first fall of CLK, so the clock generator's
* latches settle at the full supply, where Gear steps (below) run through the start.
.param ramp=0.2u

* INPUT AND CONTROLS
VINP inp_source 0 PWL(0 0 {ramp} {1.5+vin/2})
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} {1.5-vin/2})
RINN inn_source inn 100
VRSTU rst_unit 0 PWL(0 1 {6.75*period} 1 {6.75*period+2n} 0)
BRST rst_source 0 V=v(rst_unit)*v(avdd)
RRST rst_source rst 100
VTEST test_source 0 PWL(0 0 {ramp} {test*vdd})
RTEST test_source test 100

XDUT avdd dvdd 0 inp inn vcm vrefp vrefn iref clk rst test dout modulator
CDOUT dout 0 20f $ counter input

* Gear steps at reltol 1e-4 and a 10 ns largest step, a fiftieth of the clock period (see the design
* failure notes). Most steps fall at the clock edges, where the truncation error, not the largest
* step, sets them. ngspice's own sparse solver, not KLU: with the extracted leaves of integrator 1,
* KLU took three times as long. The voltage tolerance is 10 uV, far below any decision of the run.
* With trapezoidal steps, as in modulator_dc, the run at 0.5 V at ss_cold with the five drawn leaves
* stopped at a P1 edge with "timestep too small", with a 1 us or a 0.2 us ramp; Gear steps take about
* half as long again.
.options method=gear reltol=1e-4 vntol=1e-5
.tran 1n {137.3*period} 0 10n uic

.control
save v(clk) v(rst) v(dout) v(test_source) v(inp_source) v(inn_source) v(dvdd)
run
set wr_singlescale
set wr_vecnames
wrdata modulator_transfer.txt v(clk) v(rst) v(dout) v(test_source) v(inp_source) v(inn_source) v(dvdd)
.endc
