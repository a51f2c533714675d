* Integrator 1 with its clock, bias, DAC driver and next stage, as the gain, offset and settling benches
* hold it. It is one file so that those benches hold the same circuit in the same order, and a mismatch
* sample number draws the same mismatch in each. The including deck drives inp, inn, rst, test and d.
XB avdd 0 iref vbp vbpc vbnc vbn vcmi bias
XCK avdd 0 clk rst test p1 p1b p1e p1eb p2 p2b p2e p2eb p1i p1ib p1t p1tb rsti rstib rstl clock_generator
XDAC avdd 0 p2 d p2d p2db p2nd p2ndb dac_driver
XI1 avdd 0 inp inn vcm vrefp vrefn vcmi vbp vbpc vbnc vbn
+ p1 p1b p1e p1eb p1i p1ib p1t p1tb p2 p2b p2e p2eb p2d p2db p2nd p2ndb rsti rstib x1p x1n integrator1
* Integrator 2 is held in reset, so it loads X1 exactly as in conversion but cannot saturate.
XI2 avdd 0 x1p x1n vcm vrefp vrefn vcmi vbp vbpc vbnc vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p2d p2db p2nd p2ndb avdd 0 x2p x2n integrator2
