OTA1 gain and offset in the running integrator, X1 stepped across plus and minus 0.7 V
.include ../cells/integrator1.spice
.include supplies.spice

* A ramp of 0.2 us, against 1 us in the other benches: AVDD is up before the first fall of CLK, so the
* latches of the clock generator settle at the full supply. With the 1 us ramp, one mismatch sample in
* twelve stopped with "timestep too small" while AVDD passed about 1.1 V and the reset synchronizer's
* latches were still resolving, in Gear and in trapezoidal steps (design failure notes). The start-up
* bench keeps its slow ramp.
.param ramp=0.2u

* INPUT
* D is held low, so X1 moves by (U + 1)/4 a cycle: U = -1.576 V walks X1 to -0.72 V in five cycles,
* then U = -0.424 V walks it to +0.72 V in ten. U changes inside the phase 2 of the fifth cycle. The
* walk ends 30 mV beyond the 0.69 V peak so that a capacitor ratio a percent low still reaches it.
.param change={11.75*period}
VINP inp_source 0 PWL(0 0 {ramp} 0.712 {change} 0.712 {change+2n} 1.288)
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} 2.288 {change} 2.288 {change+2n} 1.712)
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

* Trapezoidal steps: a quarter less time than Gear, with the same offset and gain within 0.05 dB.
.options method=trap reltol=1e-4
.tran 1n {22.2*period} 0 5n uic

.control
save v(clk) v(rst) v(p2e) v(x1p) v(x1n) v(xi1.sum_p) v(xi1.sum_n)
run
set wr_singlescale
set wr_vecnames
wrdata ota1_dc.txt v(clk) v(rst) v(p2e) v(x1p) v(x1n) v(xi1.sum_p) v(xi1.sum_n)
.endc
