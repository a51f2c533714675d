Modulator ones count and power, 0.5 V differential DC in, from reset
.include ../cells/modulator.spice
.include ../cells/integrator1.spice
.include supplies.spice

.param rst_edge=6.75

* INPUT AND CONTROLS
* RST falls rst_edge clock periods after the start. At the default it falls inside a phase 2, so the
* integrators leave reset at the eighth rising edge of CLK.
VINP inp_source 0 PWL(0 0 {ramp} 1.75)
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} 1.25)
RINN inn_source inn 100
VRSTU rst_unit 0 PWL(0 1 {rst_edge*period} 1 {rst_edge*period+2n} 0)
BRST rst_source 0 V=v(rst_unit)*v(avdd)
RRST rst_source rst 100
VTEST test_source 0 0
RTEST test_source test 100

XDUT avdd dvdd 0 inp inn vcm vrefp vrefn iref clk rst test dout modulator
CDOUT dout 0 20f $ counter input

* Trapezoidal steps at reltol 1e-4 and a 10 ns largest step, a fiftieth of the clock period (see
* the design failure notes). Most steps fall at the clock edges, where the truncation error, not the
* largest step, sets them. ngspice's own sparse solver, not KLU: with the extracted leaves of
* integrator 1, KLU took three times as long.
* The voltage tolerance is 10 uV, far below any decision of the run, because at the default 1 uV the
* run at ss_cold with the drawn clock generator stopped at a P1 edge with "timestep too small".
.options method=trap reltol=1e-4 vntol=1e-5
.tran 1n {137.3*period} 0 10n uic

.control
save v(clk) v(rst) v(dout) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(xdut.rstl)
run
set wr_singlescale
set wr_vecnames
wrdata modulator_dc.txt v(clk) v(rst) v(dout) v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(xdut.rstl)
.endc
