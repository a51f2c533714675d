Integrator 2 loop gain by Tian's method, phase 1 and phase 2 networks around OTA2 with the comparator load
* SUPPLY AND REFERENCES
VAVDD avdd 0 {vdd}
VVCM vcm_source 0 1.5
RVCM vcm_source vcm 100
VVREFP vrefp_source 0 2.0
RVREFP vrefp_source vrefp 100
VVREFN vrefn_source 0 1.0
RVREFN vrefn_source vrefn 100

* PHASE NETWORKS
* Each network is the cell's own integrator2_network with every switch gate held at its phase's level,
* its X1 input at VCM, and the comparator as the next stage.
* Gate order: P1 P1B P1E P1EB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB.
* Phase 1 holds with Ci2 and samples a zero X1; phase 2 integrates with D high (VREFP on the P side).

* DC FIXTURES
* Each open above 1 Hz (1e12 H), DRIVE tied to ground: the OTA sits at its running point with its
* inputs at VCMI and its output common mode at VCM.
.include integrator_fixture.spice


* PHASE 1
* Each network has its own bias block, so the two operating points are solved apart.
XB1 avdd 0 iref1 vbp1 vbpc1 vbnc1 vbn1 vcmi1 bias
IIREF1 avdd iref1 10u $ the 10 uA into IREF of the port table
* HOLDING WITH CI2 INTO THE COMPARATOR AND THE CMFB CAPACITORS
* The comparator is held in its precharge state with RSTL high in both networks, because an
* operating point cannot resolve its latches.
XA1 avdd 0 sumn1 sump1 ap1 an1 cmc1 vbp1 vbpc1 vbnc1 ota2
VDP1 xp1 ap1 0
VIP1 yp1 xp1 0 AC 1
IIP1 0 xp1 0 AC 0
VRP1 yp1 np1 0
VDN1 xn1 an1 0
VIN1 yn1 xn1 0 AC 1 180
IIN1 0 xn1 0 AC 0 180
VRN1 yn1 nn1 0
XW1 avdd 0 vcm vcm vcm vrefp vrefn vcmi1 vbn1
+ avdd 0 avdd 0 0 avdd 0 avdd 0 avdd 0 avdd 0 avdd np1 nn1 sump1 sumn1 cmc1 integrator2_network
XWX2P1 np1 0 cparasitic c=15f $ estimate: X2 to the comparator, as in the top level
XWX2N1 nn1 0 cparasitic c=15f $ estimate, as XWX2P1
XQ1 avdd 0 np1 nn1 0 avdd d1 db1 comparator
XF1 np1 nn1 sump1 sumn1 cmc1 vcm vcmi1 vbn1 0 integrator_fixture

* PHASE 2
XB2 avdd 0 iref2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 bias
IIREF2 avdd iref2 10u $ the 10 uA into IREF of the port table
* INTEGRATING, CS2 AND CD2 ON THE SUMMING NODE AND THE REFERENCE FOR D HIGH
XA2 avdd 0 sumn2 sump2 ap2 an2 cmc2 vbp2 vbpc2 vbnc2 ota2
VDP2 xp2 ap2 0
VIP2 yp2 xp2 0 AC 1
IIP2 0 xp2 0 AC 0
VRP2 yp2 np2 0
VDN2 xn2 an2 0
VIN2 yn2 xn2 0 AC 1 180
IIN2 0 xn2 0 AC 0 180
VRN2 yn2 nn2 0
XW2 avdd 0 vcm vcm vcm vrefp vrefn vcmi2 vbn2
+ 0 avdd 0 avdd avdd 0 avdd 0 avdd 0 0 avdd 0 avdd np2 nn2 sump2 sumn2 cmc2 integrator2_network
XWX2P2 np2 0 cparasitic c=15f $ estimate: X2 to the comparator, as in the top level
XWX2N2 nn2 0 cparasitic c=15f $ estimate, as XWX2P2
XQ2 avdd 0 np2 nn2 0 avdd d2 db2 comparator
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
.nodeset v(xq1.outp)={vdd} v(xq1.outn)={vdd} v(xq1.drainp)={vdd} v(xq1.drainn)={vdd} v(xq1.tail)=0
+ v(xq1.set)=0 v(xq1.clear)=0 v(xq1.q)=0 v(xq1.qb)={vdd} v(d1)=0 v(db1)={vdd}
.nodeset v(xq2.outp)={vdd} v(xq2.outn)={vdd} v(xq2.drainp)={vdd} v(xq2.drainn)={vdd} v(xq2.tail)=0
+ v(xq2.set)=0 v(xq2.clear)=0 v(xq2.q)=0 v(xq2.qb)={vdd} v(d2)=0 v(db2)={vdd}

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
wrdata integrator2_loop_voltage.txt v(xp1) v(xn1) v(yp1) v(yn1) v(xp2) v(xn2) v(yp2) v(yn2)
alter vip1 acmag=0
alter vin1 acmag=0
alter vip2 acmag=0
alter vin2 acmag=0
alter iip1 acmag=1
alter iin1 acmag=1
alter iip2 acmag=1
alter iin2 acmag=1
ac dec 20 100 10g
wrdata integrator2_loop_current.txt i(vdp1) i(vdn1) i(vrp1) i(vrn1) i(vdp2) i(vdn2) i(vrp2) i(vrn2)
.endc
