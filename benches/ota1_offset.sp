OTA1 offset in the running integrator, X1 stepped to minus and plus 0.14 V
.include ../cells/integrator1.spice
.include supplies.spice

* INPUT
* D is held low, so X1 moves by (U + 1)/4 a cycle: U = -1.56 V takes X1 to -0.14 V in the first cycle,
* as in ota1_dc, and U = +0.12 V takes it to +0.14 V in the second. The offset is the virtual ground
* extrapolated to zero output between these two samples, which sit evenly about zero as the walk of
* ota1_dc does. U changes inside the first phase 2.
.param change={7.75*period}
VINP inp_source 0 PWL(0 0 {ramp} 0.72 {change} 0.72 {change+2n} 1.56)
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} 2.28 {change} 2.28 {change+2n} 1.44)
RINN inn_source inn 100
VRSTU rst_unit 0 PWL(0 1 {6.75*period} 1 {6.75*period+2n} 0)
BRST rst_source 0 V=v(rst_unit)*v(avdd)
RRST rst_source rst 100
VTEST test_source 0 0
RTEST test_source test 100
VD d_source 0 0
RD d_source d 100

* INTEGRATOR 1 WITH ITS CLOCK, BIAS AND NEXT STAGE
XB avdd 0 iref vbp vbpc vbnc vbn vcmi bias
XCK avdd 0 clk rst test p1 p1b p1e p1eb p2 p2b p2e p2eb p1i p1ib p1t p1tb rsti rstib rstl clock_generator
XDAC avdd 0 p2 d p2d p2db p2nd p2ndb dac_driver
XI1 avdd 0 inp inn vcm vrefp vrefn vcmi vbp vbpc vbnc vbn
+ p1 p1b p1e p1eb p1i p1ib p1t p1tb p2 p2b p2e p2eb p2d p2db p2nd p2ndb rsti rstib x1p x1n integrator1
* Integrator 2 is held in reset, so it loads X1 exactly as in conversion but cannot saturate.
XI2 avdd 0 x1p x1n vcm vrefp vrefn vcmi vbp vbpc vbnc vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2nd p2ndb avdd 0 x2p x2n integrator2

.options method=gear reltol=1e-4
.tran 1n {9.2*period} 0 5n uic

.control
save v(clk) v(rst) v(p2e) v(x1p) v(x1n) v(xi1.sum_p) v(xi1.sum_n)
run
set wr_singlescale
set wr_vecnames
wrdata ota1_offset.txt v(clk) v(rst) v(p2e) v(x1p) v(x1n) v(xi1.sum_p) v(xi1.sum_n)
.endc
