OTA1 offset in the running integrator, X1 stepped to minus and plus 0.14 V
.include ../cells/integrator1.spice
.include supplies.spice

* INPUT
* D is held low, so X1 moves by (U + 1)/4 a cycle: U = -1.56 V takes X1 to -0.14 V in the first cycle,
* near the -0.144 V of the first step of ota1_dc, and U = +0.12 V takes it to +0.14 V in the second. The offset is the virtual ground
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
.include integrator1_stage.spice

.options method=gear reltol=1e-4
.tran 1n {9.2*period} 0 5n uic

.control
save v(clk) v(rst) v(p2e) v(x1p) v(x1n) v(xi1.sum_p) v(xi1.sum_n)
run
set wr_singlescale
set wr_vecnames
wrdata ota1_offset.txt v(clk) v(rst) v(p2e) v(x1p) v(x1n) v(xi1.sum_p) v(xi1.sum_n)
.endc
