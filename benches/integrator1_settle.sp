Integrator 1 settling of a 0.5 V differential step, full-scale input against the opposite reference
.include ../cells/integrator1.spice
.include supplies.spice

* INPUT
* Full scale (+1 V) against D held low (-1 V reference) gives X1 a step of 0.25 * 2 = 0.5 V
* in the first phase 2 after reset. The next three cycles walk X1 to -0.7 V, the edge of its swing
* (U = -1 V twice and +0.2 V once, D high), and the fifth repeats the +0.5 V step from there. U and D
* change early in the phase 1 that samples them, never inside a measured phase 2, where an input edge
* would couple through the open switches.
VINP inp_source 0 PWL(0 0 {ramp} 2.0 {8.1*period} 2.0 {8.1*period+2n} 1.0
+ {10.1*period} 1.0 {10.1*period+2n} 1.6 {11.1*period} 1.6 {11.1*period+2n} 2.0)
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} 1.0 {8.1*period} 1.0 {8.1*period+2n} 2.0
+ {10.1*period} 2.0 {10.1*period+2n} 1.4 {11.1*period} 1.4 {11.1*period+2n} 1.0)
RINN inn_source inn 100
VRSTU rst_unit 0 PWL(0 1 {6.75*period} 1 {6.75*period+2n} 0)
BRST rst_source 0 V=v(rst_unit)*v(avdd)
RRST rst_source rst 100
VTEST test_source 0 0
RTEST test_source test 100
VDU d_unit 0 PWL(0 0 {8.1*period} 0 {8.1*period+2n} 1 {11.1*period} 1 {11.1*period+2n} 0)
BD d_source 0 V=v(d_unit)*v(avdd)
RD d_source d 100

* INTEGRATOR 1 WITH ITS CLOCK, BIAS AND NEXT STAGE
.include integrator1_stage.spice

.options method=gear reltol=1e-4
.tran 0.1n {12.4*period} 0 0.5n uic

.control
save v(clk) v(rst) v(inp_source) v(inn_source) v(d_source) v(x1p) v(x1n) v(p1) v(p1b) v(p1e) v(p1eb) v(p1i) v(p1ib) v(p2) v(p2b) v(p2e) v(p2eb) v(p2nd) v(p2ndb)
run
set wr_singlescale
set wr_vecnames
wrdata integrator1_settle.txt v(clk) v(rst) v(inp_source) v(inn_source) v(d_source) v(x1p) v(x1n) v(p1) v(p1b) v(p1e) v(p1eb) v(p1i) v(p1ib) v(p2) v(p2b) v(p2e) v(p2eb) v(p2nd) v(p2ndb)
.endc
