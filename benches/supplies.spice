* SUPPLIES
* Every source ramps up with AVDD in the first microsecond, as on the chip, and the transient starts
* from zero (uic): an operating point cannot settle the clock generator's latches.
.param period=488.28125n ramp=1u
VAVDD avdd 0 PWL(0 0 {ramp} {vdd})
VDVDD dvdd 0 PWL(0 0 {ramp} {vddd})

* REFERENCES THROUGH 100 OHM
VVCM vcm_source 0 PWL(0 0 {ramp} 1.5)
RVCM vcm_source vcm 100
VVREFP vrefp_source 0 PWL(0 0 {ramp} 2.0)
RVREFP vrefp_source vrefp 100
VVREFN vrefn_source 0 PWL(0 0 {ramp} 1.0)
RVREFN vrefn_source vrefn 100
IIREF avdd iref PWL(0 0 {ramp} 10u) $ the 10 uA into IREF of the port table, ramped with AVDD

* CLOCK
* 2.048 MHz with 2 ns edges through 100 Ohm, scaled to AVDD; phase 1 follows the high half.
VCLKU clk_unit 0 PULSE(0 1 0 2n 2n {period/2-2n} {period})
BCLK clk_source 0 V=v(clk_unit)*v(avdd)
RCLK clk_source clk 100
