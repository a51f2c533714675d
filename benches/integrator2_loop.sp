Integrator 2 loop gain by Tian's method, phase 1 and phase 2 networks around OTA2 with the comparator load
* SUPPLY AND REFERENCES
VAVDD avdd 0 {vdd}
VVCM vcm_source 0 1.5
RVCM vcm_source vcm 100
VVREFP vrefp_source 0 2.0
RVREFP vrefp_source vrefp 100
VVREFN vrefn_source 0 1.0
RVREFN vrefn_source vrefn 100

* ONE SIDE OF INTEGRATOR 2
* The integrator's own switches, capacitors and wire estimates, with each switch held on or off
* by its gate port, so one subcircuit gives both phases.
.subckt loop2_side out sum vcmi x1 vref_a vref_b vcm vbn cmc partner avdd
+ top_vcmi top_sum sample sampleb ref_a ref_ab ref_b ref_bb cm_out cm_outb cm_ref cm_refb
XCI1 sum out cap_cmim w=12.9u l=12.9u
XCI2 sum out cap_cmim w=12.9u l=12.9u
XCS1 tp bp cap_cmim w=12.9u l=12.9u
XCS2 tp bp cap_cmim w=12.9u l=12.9u
XCD tp dp cap_cmim w=12.9u l=12.9u
XTS tp top_vcmi vcmi 0 sg13_hv_nmos w=3u l=0.45u
XTI tp top_sum sum 0 sg13_hv_nmos w=3u l=0.45u
XSIN bp sample x1 0 sg13_hv_nmos w=2u l=0.45u
XSIP bp sampleb x1 avdd sg13_hv_pmos w=4u l=0.4u
XSCN bp sampleb vcm 0 sg13_hv_nmos w=2u l=0.45u
XSCP bp sample vcm avdd sg13_hv_pmos w=4u l=0.4u
XDCN dp sample vcm 0 sg13_hv_nmos w=1u l=0.45u
XDCP dp sampleb vcm avdd sg13_hv_pmos w=2u l=0.4u
XRAN dp ref_a vref_a 0 sg13_hv_nmos w=1u l=0.45u
XRAP dp ref_ab vref_a avdd sg13_hv_pmos w=2u l=0.4u
XRBN dp ref_b vref_b 0 sg13_hv_nmos w=1u l=0.45u
XRBP dp ref_bb vref_b avdd sg13_hv_pmos w=2u l=0.4u
XRON out 0 partner 0 sg13_hv_nmos w=2u l=0.45u
XROP out avdd partner avdd sg13_hv_pmos w=4u l=0.4u
XRS sum 0 vcmi 0 sg13_hv_nmos w=2u l=0.45u
XCC1 out cmc cap_cmim w=12.9u l=12.9u
XCC2 out cmc cap_cmim w=12.9u l=12.9u
XCM1 cma cmb cap_cmim w=12.9u l=12.9u
XCM2 cma cmb cap_cmim w=12.9u l=12.9u
XMAN cma cm_ref vcm 0 sg13_hv_nmos w=1u l=0.45u
XMAP cma cm_refb vcm avdd sg13_hv_pmos w=2u l=0.4u
XMB cmb cm_ref vbn 0 sg13_hv_nmos w=0.5u l=0.45u
XMON cma cm_out out 0 sg13_hv_nmos w=1u l=0.45u
XMOP cma cm_outb out avdd sg13_hv_pmos w=2u l=0.4u
XMC cmb cm_out cmc 0 sg13_hv_nmos w=0.5u l=0.45u
XWO out 0 cparasitic c=45f
XWS sum 0 cparasitic c=10f
XWB bp 0 cparasitic c=15f
XWT tp 0 cparasitic c=10f
.ends loop2_side

* DC FIXTURES
* Each open above 1 Hz (1e12 H): the summing nodes follow the outputs less (VCM - VCMI), so the OTA sits at
* its running point with its inputs at VCMI, and CMC holds the output common mode at VCM.
.subckt loop2_fixture outp outn sump sumn cmc vcm vcmi vbn
BSP shiftp 0 V=v(outp)-v(vcm)+v(vcmi)
BSN shiftn 0 V=v(outn)-v(vcm)+v(vcmi)
LSP shiftp sump 1e12
LSN shiftn sumn 1e12
BCM hold 0 V=v(vbn)+10*((v(outp)+v(outn))/2-v(vcm))
LCM hold cmc 1e12
.ends loop2_fixture


* PHASE 1
* Each network has its own bias block, so the two operating points are solved apart.
XB1 avdd 0 iref1 vbp1 vbpc1 vbnc1 vbn1 vcmi1 bias
IIREF1 avdd iref1 10u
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
XP1 np1 sump1 vcmi1 vcm vrefp vrefn vcm vbn1 cmc1 nn1 avdd
+ avdd 0 avdd 0 0 avdd 0 avdd avdd 0 0 avdd loop2_side
XN1 nn1 sumn1 vcmi1 vcm vrefn vrefp vcm vbn1 cmc1 np1 avdd
+ avdd 0 avdd 0 0 avdd 0 avdd avdd 0 0 avdd loop2_side
XQ1 avdd 0 np1 nn1 0 avdd d1 db1 comparator
XF1 np1 nn1 sump1 sumn1 cmc1 vcm vcmi1 vbn1 loop2_fixture

* PHASE 2
XB2 avdd 0 iref2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 bias
IIREF2 avdd iref2 10u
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
XP2 np2 sump2 vcmi2 vcm vrefp vrefn vcm vbn2 cmc2 nn2 avdd
+ 0 avdd 0 avdd avdd 0 0 avdd 0 avdd avdd 0 loop2_side
XN2 nn2 sumn2 vcmi2 vcm vrefn vrefp vcm vbn2 cmc2 np2 avdd
+ 0 avdd 0 avdd avdd 0 0 avdd 0 avdd avdd 0 loop2_side
XQ2 avdd 0 np2 nn2 0 avdd d2 db2 comparator
XF2 np2 nn2 sump2 sumn2 cmc2 vcm vcmi2 vbn2 loop2_fixture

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
