Integrator 1 loop gain by Tian's method, phase 1 and phase 2 networks around OTA1
* SUPPLY AND REFERENCES
VAVDD avdd 0 {vdd}
VVCM vcm_source 0 1.5
RVCM vcm_source vcm 100
VVREFP vrefp_source 0 2.0
RVREFP vrefp_source vrefp 100
VVREFN vrefn_source 0 1.0
RVREFN vrefn_source vrefn 100

* PHASE NETWORKS
* Each network is the cell's own integrator1_network with every switch gate held at its phase's level,
* and integrator 2's network as the next stage at the same phase: sampling X1 in phase 1, integrating
* in phase 2. Integrator 2's own side is held at its running levels (outputs at VCM, summing nodes at
* VCMI, CMFB node at VBN); in both phases it meets X1 only through Cs2 and its switches.
* Gate order: P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB.
* Phase 1 holds with Ci1 and samples a zero input; phase 2 integrates with D high (VREFP on the P side).

* DC FIXTURES
* Each open above 1 Hz (1e12 H), DRIVE tied to ground: the OTA sits at its running point with its
* inputs at VCMI and its output common mode at VCM.
.include integrator_fixture.spice


* PHASE 1
* Each network has its own bias block, so the two operating points are solved apart.
XB1 avdd 0 iref1 vbp1 vbpc1 vbnc1 vbn1 vcmi1 bias
IIREF1 avdd iref1 10u $ the 10 uA into IREF of the port table
* HOLDING WITH CI1, DRIVING CS2 AND THE CMFB CAPACITORS
XA1 avdd 0 sumn1 sump1 ap1 an1 cmc1 vbp1 vbpc1 vbnc1 ota1
VDP1 xp1 ap1 0
VIP1 yp1 xp1 0 AC 1
IIP1 0 xp1 0 AC 0
VRP1 yp1 np1 0
VDN1 xn1 an1 0
VIN1 yn1 xn1 0 AC 1 180
IIN1 0 xn1 0 AC 0 180
VRN1 yn1 nn1 0
XW1 avdd 0 vcm vcm vcm vrefp vrefn vcmi1 vbn1
+ avdd 0 avdd 0 avdd 0 0 avdd 0 avdd 0 avdd 0 avdd 0 avdd 0 avdd np1 nn1 sump1 sumn1 cmc1 integrator1_network
XL1 avdd 0 np1 nn1 vcm vrefp vrefn vcmi1 vbn1
+ avdd 0 avdd 0 0 avdd 0 avdd 0 avdd 0 avdd 0 avdd vcm vcm vcmi1 vcmi1 vbn1 integrator2_network
XWX1P1 np1 0 cparasitic c=20f $ estimate: X1 to integrator 2, as in the top level
XWX1N1 nn1 0 cparasitic c=20f $ estimate, as XWX1P1
XF1 np1 nn1 sump1 sumn1 cmc1 vcm vcmi1 vbn1 0 integrator_fixture

* PHASE 2
XB2 avdd 0 iref2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 bias
IIREF2 avdd iref2 10u $ the 10 uA into IREF of the port table
* INTEGRATING, CS1 ON THE SUMMING NODE AND THE REFERENCE FOR D HIGH
XA2 avdd 0 sumn2 sump2 ap2 an2 cmc2 vbp2 vbpc2 vbnc2 ota1
VDP2 xp2 ap2 0
VIP2 yp2 xp2 0 AC 1
IIP2 0 xp2 0 AC 0
VRP2 yp2 np2 0
VDN2 xn2 an2 0
VIN2 yn2 xn2 0 AC 1 180
IIN2 0 xn2 0 AC 0 180
VRN2 yn2 nn2 0
XW2 avdd 0 vcm vcm vcm vrefp vrefn vcmi2 vbn2
+ 0 avdd 0 avdd 0 avdd 0 avdd avdd 0 avdd 0 avdd 0 0 avdd 0 avdd np2 nn2 sump2 sumn2 cmc2 integrator1_network
XL2 avdd 0 np2 nn2 vcm vrefp vrefn vcmi2 vbn2
+ 0 avdd 0 avdd avdd 0 avdd 0 avdd 0 0 avdd 0 avdd vcm vcm vcmi2 vcmi2 vbn2 integrator2_network
XWX1P2 np2 0 cparasitic c=20f $ estimate: X1 to integrator 2, as in the top level
XWX1N2 nn2 0 cparasitic c=20f $ estimate, as XWX1P2
XF2 np2 nn2 sump2 sumn2 cmc2 vcm vcmi2 vbn2 0 integrator_fixture

* OPERATING POINT
* The resistor models of the bias block leave the first matrix singular, and gmin and source stepping
* then fail at some corners. A 100 GOhm shunt on every node (open against the capacitors above 100 Hz)
* and a starting guess near the expected levels let the operating point converge directly.
.options rshunt=1e11
.nodeset v(vbp1)={vdd-1.15} v(vbpc1)={vdd-1.6} v(vbnc1)=1.42 v(vbn1)=1.01 v(vcmi1)={vdd/3}
+ v(xb1.cm1)={vdd*5/6} v(xb1.cm2)={vdd*4/6} v(xb1.cm3)={vdd/2} v(xb1.cm5)={vdd/6}
+ v(sump1)={vdd/3} v(sumn1)={vdd/3} v(np1)=1.5 v(nn1)=1.5 v(cmc1)=1.01
.nodeset v(vbp2)={vdd-1.15} v(vbpc2)={vdd-1.6} v(vbnc2)=1.42 v(vbn2)=1.01 v(vcmi2)={vdd/3}
+ v(xb2.cm1)={vdd*5/6} v(xb2.cm2)={vdd*4/6} v(xb2.cm3)={vdd/2} v(xb2.cm5)={vdd/6}
+ v(sump2)={vdd/3} v(sumn2)={vdd/3} v(np2)=1.5 v(nn2)=1.5 v(cmc2)=1.01

.control
op
let vcm_in_phase1_v = (v(sump1)+v(sumn1))/2
let vcm_out_phase1_v = (v(np1)+v(nn1))/2
let vcm_in_phase2_v = (v(sump2)+v(sumn2))/2
let vcm_out_phase2_v = (v(np2)+v(nn2))/2
print vcm_in_phase1_v vcm_out_phase1_v vcm_in_phase2_v vcm_out_phase2_v
set wr_singlescale
set wr_vecnames
ac dec 20 100 10g
wrdata integrator1_loop_voltage.txt v(xp1) v(xn1) v(yp1) v(yn1) v(xp2) v(xn2) v(yp2) v(yn2)
alter vip1 acmag=0
alter vin1 acmag=0
alter vip2 acmag=0
alter vin2 acmag=0
alter iip1 acmag=1
alter iin1 acmag=1
alter iip2 acmag=1
alter iin2 acmag=1
ac dec 20 100 10g
wrdata integrator1_loop_current.txt i(vdp1) i(vdn1) i(vrp1) i(vrn1) i(vdp2) i(vdn2) i(vrp2) i(vrn2)
.endc
