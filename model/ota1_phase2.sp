OTA1 in integrator 1's phase 2 network: transfer over the swing, reference step and noise
.param step_at=20n $ the control block below assumes 20 ns
.param fixture_l=1e12

* SUPPLY AND REFERENCES
* The references swap at step_at, which moves X1 by the largest step of conversion (0.5 V).
VAVDD avdd 0 {vdd}
VVCM vcm_source 0 1.5
RVCM vcm_source vcm 100
VVREFP vrefp_source 0 PWL(0 2.0 {step_at} 2.0 {step_at+2n} 1.0)
RVREFP vrefp_source vrefp 100
VVREFN vrefn_source 0 PWL(0 1.0 {step_at} 1.0 {step_at+2n} 2.0)
RVREFN vrefn_source vrefn 100
XB avdd 0 iref vbp vbpc vbnc vbn vcmi bias
IIREF avdd iref 10u $ the 10 uA into IREF of the port table

* DC FIXTURE
* Open above 1 Hz at 1e12 H. The DC sweep of DRIVE walks the output across its swing.
.include ../benches/integrator_fixture.spice
VDRIVE drive 0 0

* OTA1 INTEGRATING
* The integrator's own network with every gate at its phase 2 level and D high, integrator 2 sampling
* nothing in its own phase 2, and the X1 wire estimate of the top level. VNOISE is the input of .noise.
* Gate order: P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB.
XA avdd 0 sumn sump_ota np nn cmc vbp vbpc vbnc ota1
VNOISE sump sump_ota 0 AC 1
XW avdd 0 vcm vcm vcm vrefp vrefn vcmi vbn
+ 0 avdd 0 avdd 0 avdd 0 avdd avdd 0 avdd 0 avdd 0 0 avdd 0 avdd np nn sump sumn cmc integrator1_network
XL avdd 0 np nn vcm vrefp vrefn vcmi vbn
+ 0 avdd 0 avdd avdd 0 avdd 0 avdd 0 0 avdd 0 avdd vcm vcm vcmi vcmi vbn integrator2_network
XWX1P np 0 cparasitic c=20f $ estimate: X1 to integrator 2, as in the top level
XWX1N nn 0 cparasitic c=20f $ estimate, as XWX1P
XF np nn sump sumn cmc vcm vcmi vbn drive integrator_fixture l={fixture_l}

* OPERATING POINT
* A 100 GOhm shunt on every node, and a starting guess for the nodes of the integrator's own loop
* only: the summing nodes at 1.0 V (VCMI is a third of AVDD), the outputs at VCM and CMC at 1.07 V,
* near VBN. With the loop benches' guess for the bias too, the solver at ss_cold ended on a point
* with VBN at -0.82 V and both outputs at the rail; with no guess at all, a netlist that differed
* only in integrator 2's load failed the operating point at ss_cold and the first step at ss_hot.
.options rshunt=1e11 reltol=1e-6
.nodeset v(sump)=1.0 v(sumn)=1.0 v(np)=1.5 v(nn)=1.5 v(cmc)=1.07

.control
set wr_singlescale
set wr_vecnames
* The spectrum is the first plot named noise, so it runs first.
noise v(np,nn) vnoise dec 20 10 1g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
* Each half of the sweep starts at the running point, so that it follows the same solution outwards.
dc vdrive 0 2.6 0.05
wrdata transfer_rising.txt v(np) v(nn) v(sump) v(sumn)
dc vdrive 0 -2.6 -0.05
wrdata transfer_falling.txt v(np) v(nn) v(sump) v(sumn)
* The transient starts from the operating point and cannot take a step with 1e12 H in the
* fixture. 1e4 H moves less than 10 pA in the 320 ns of the step, under 1 uV on the summing node;
* with 1e6 H the first step at ss_cold failed ("timestep too small" at VCM).
alterparam fixture_l=1e4
reset
option reltol=1e-4 method=gear
tran 0.02n 320n 0 0.1n
wrdata step.txt v(np) v(nn)
.endc
