Integrator common-mode start-up with AVDD ramping from 0 V, clock running
.include ../cells/modulator.spice
.include ../cells/integrator1.spice
.include supplies.spice

* A slow ramp of 5 us, against 1 us in the other benches.
.param ramp=5u

* INPUT AND CONTROLS
* RST is held through the ramp and released 1.5 cycles after it, inside a phase 2.
VINP inp_source 0 PWL(0 0 {ramp} 1.75)
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} 1.25)
RINN inn_source inn 100
VRSTU rst_unit 0 PWL(0 1 {11.75*period} 1 {11.75*period+2n} 0)
BRST rst_source 0 V=v(rst_unit)*v(avdd)
RRST rst_source rst 100
VTEST test_source 0 0
RTEST test_source test 100

XDUT avdd dvdd 0 inp inn vcm vrefp vrefn iref clk rst test dout modulator
CDOUT dout 0 20f $ counter input

.options method=trap reltol=1e-4
.tran 1n {ramp+20.6u} 0 5n uic

.control
save v(avdd) v(vcm) v(xdut.p2e) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
set wr_singlescale
set wr_vecnames
wrdata integrator_start.txt v(avdd) v(vcm) v(xdut.p2e) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
