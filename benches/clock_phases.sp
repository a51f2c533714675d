Clock generator and DAC driver in the running modulator: nodes beyond the rails, early-phase leads and gaps
.include ../cells/modulator.spice
.include ../cells/integrator1.spice
.include supplies.spice

* INPUT AND CONTROLS
* After the ramp RST is released, asserted again for two cycles and released, and TEST is raised for three
* cycles, so the synchronizer and the TEST gating switch both ways with the supply up. TEST changes inside
* phase 2, where the gated phases are low. At 0.5 V in, D changes in most cycles.
VINP inp_source 0 PWL(0 0 {ramp} 1.75)
RINP inp_source inp 100
VINN inn_source 0 PWL(0 0 {ramp} 1.25)
RINN inn_source inn 100
VRSTU rst_unit 0 PWL(0 1 {4.75*period} 1 {4.75*period+2n} 0 {12.3*period} 0 {12.3*period+2n} 1
+ {14.6*period} 1 {14.6*period+2n} 0)
BRST rst_source 0 V=v(rst_unit)*v(avdd)
RRST rst_source rst 100
VTESTU test_unit 0 PWL(0 0 {8.75*period} 0 {8.75*period+2n} 1 {11.75*period} 1 {11.75*period+2n} 0)
BTEST test_source 0 V=v(test_unit)*v(avdd)
RTEST test_source test 100

XDUT avdd dvdd 0 inp inn vcm vrefp vrefn iref clk rst test dout modulator
CDOUT dout 0 20f $ counter input

.options method=trap reltol=1e-4
.tran 0.1n {19.3*period} 0 2n uic

* Every net of the clock generator and the DAC driver is saved, and the measurement fails on a net of
* either cell that is missing here.
.control
save v(avdd) v(clk) v(rst) v(test) v(xdut.x2p) v(xdut.x2n) v(xdut.xq.outp) v(xdut.xq.outn)
+ v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.p2eb)
+ v(xdut.p1i) v(xdut.p1ib) v(xdut.p1t) v(xdut.p1tb) v(xdut.rsti) v(xdut.rstib) v(xdut.rstl)
+ v(xdut.d) v(xdut.p2d) v(xdut.p2db) v(xdut.p2nd) v(xdut.p2ndb)
+ v(xdut.xck.clock_b) v(xdut.xck.early1_b) v(xdut.xck.early1_late_b) v(xdut.xck.early1_slow) v(xdut.xck.early2_b)
+ v(xdut.xck.early2_late_b) v(xdut.xck.early2_slow) v(xdut.xck.gap1) v(xdut.xck.gap2) v(xdut.xck.late_master)
+ v(xdut.xck.late_master_b) v(xdut.xck.late_master_hold) v(xdut.xck.lead1) v(xdut.xck.lead1_top) v(xdut.xck.lead2)
+ v(xdut.xck.lead2_top) v(xdut.xck.p1i_stack) v(xdut.xck.p1t_stack) v(xdut.xck.reset_any_b) v(xdut.xck.reset_clock_b)
+ v(xdut.xck.reset_early) v(xdut.xck.reset_early_b) v(xdut.xck.reset_early_hold) v(xdut.xck.reset_late) v(xdut.xck.reset_late_b)
+ v(xdut.xck.reset_late_hold) v(xdut.xck.reset_master) v(xdut.xck.reset_master_b) v(xdut.xck.reset_master_hold) v(xdut.xck.reset_slave)
+ v(xdut.xck.reset_slave_hold) v(xdut.xck.reset_stack) v(xdut.xck.set1) v(xdut.xck.set1_stack) v(xdut.xck.set2)
+ v(xdut.xck.set2_stack) v(xdut.xck.test_b)
+ v(xdut.xdac.decision_b) v(xdut.xdac.stack_d) v(xdut.xdac.stack_nd)
run
set wr_singlescale
set wr_vecnames
wrdata clock_phases.txt all
.endc
