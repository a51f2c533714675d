Integrator 1 loop gain by Tian's method, phase 1 and phase 2 networks around OTA1
* SUPPLY AND REFERENCES
VAVDD avdd 0 {vdd}
VVCM vcm_source 0 1.5
RVCM vcm_source vcm 100
VVREFP vrefp_source 0 2.0
RVREFP vrefp_source vrefp 100
VVREFN vrefn_source 0 1.0
RVREFN vrefn_source vrefn 100

* ONE SIDE OF INTEGRATOR 1 AND ITS NEXT STAGE
* The integrator's own switches, capacitors and wire estimates, with each switch held on or off
* by its gate port, so one subcircuit gives both phases.
.subckt loop1_side out sum vcmi inp vref_a vref_b vcm vbn cmc partner avdd
+ top_vcmi top_sum sample sampleb ref_a ref_ab ref_b ref_bb cm_out cm_outb cm_ref cm_refb next nextb
XCI1 sum out cap_cmim w=12.9u l=12.9u
XCI2 sum out cap_cmim w=12.9u l=12.9u
XCI3 sum out cap_cmim w=12.9u l=12.9u
XCI4 sum out cap_cmim w=12.9u l=12.9u
XCI5 sum out cap_cmim w=12.9u l=12.9u
XCI6 sum out cap_cmim w=12.9u l=12.9u
XCI7 sum out cap_cmim w=12.9u l=12.9u
XCI8 sum out cap_cmim w=12.9u l=12.9u
XCI9 sum out cap_cmim w=12.9u l=12.9u
XCI10 sum out cap_cmim w=12.9u l=12.9u
XCI11 sum out cap_cmim w=12.9u l=12.9u
XCI12 sum out cap_cmim w=12.9u l=12.9u
XCI13 sum out cap_cmim w=12.9u l=12.9u
XCI14 sum out cap_cmim w=12.9u l=12.9u
XCI15 sum out cap_cmim w=12.9u l=12.9u
XCI16 sum out cap_cmim w=12.9u l=12.9u
XCS1 tp bp cap_cmim w=12.9u l=12.9u
XCS2 tp bp cap_cmim w=12.9u l=12.9u
XCS3 tp bp cap_cmim w=12.9u l=12.9u
XCS4 tp bp cap_cmim w=12.9u l=12.9u
XTS tp top_vcmi vcmi 0 sg13_hv_nmos w=4u l=0.45u
XTI tp top_sum sum 0 sg13_hv_nmos w=4u l=0.45u
XSIN bp sample inp 0 sg13_hv_nmos w=3u l=0.45u
XSIP bp sampleb inp avdd sg13_hv_pmos w=6u l=0.4u
XRAN bp ref_a vref_a 0 sg13_hv_nmos w=3u l=0.45u
XRAP bp ref_ab vref_a avdd sg13_hv_pmos w=6u l=0.4u
XRBN bp ref_b vref_b 0 sg13_hv_nmos w=3u l=0.45u
XRBP bp ref_bb vref_b avdd sg13_hv_pmos w=6u l=0.4u
XSTN bp 0 vcm 0 sg13_hv_nmos w=1u l=0.45u
XSTP bp avdd vcm avdd sg13_hv_pmos w=2u l=0.4u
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
XN1 ntop nbot cap_cmim w=12.9u l=12.9u
XN2 ntop nbot cap_cmim w=12.9u l=12.9u
XNIN nbot next out 0 sg13_hv_nmos w=2u l=0.45u
XNIP nbot nextb out avdd sg13_hv_pmos w=4u l=0.4u
XNCN nbot nextb vcm 0 sg13_hv_nmos w=2u l=0.45u
XNCP nbot next vcm avdd sg13_hv_pmos w=4u l=0.4u
XNT ntop avdd vcmi 0 sg13_hv_nmos w=3u l=0.45u
XWO out 0 cparasitic c=50f
XWS sum 0 cparasitic c=15f
XWB bp 0 cparasitic c=20f
XWT tp 0 cparasitic c=10f
XWN nbot 0 cparasitic c=15f
.ends loop1_side

* DC FIXTURES
* Each open above 1 Hz (1e12 H): the summing nodes follow the outputs less (VCM - VCMI), so the OTA sits at
* its running point with its inputs at VCMI, and CMC holds the output common mode at VCM.
.subckt loop1_fixture outp outn sump sumn cmc vcm vcmi vbn
BSP shiftp 0 V=v(outp)-v(vcm)+v(vcmi)
BSN shiftn 0 V=v(outn)-v(vcm)+v(vcmi)
LSP shiftp sump 1e12
LSN shiftn sumn 1e12
BCM hold 0 V=v(vbn)+10*((v(outp)+v(outn))/2-v(vcm))
LCM hold cmc 1e12
.ends loop1_fixture


* PHASE 1
* Each network has its own bias block, so the two operating points are solved apart.
XB1 avdd 0 iref1 vbp1 vbpc1 vbnc1 vbn1 vcmi1 bias
IIREF1 avdd iref1 10u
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
XP1 np1 sump1 vcmi1 vcm vrefp vrefn vcm vbn1 cmc1 nn1 avdd
+ avdd 0 avdd 0 0 avdd 0 avdd avdd 0 0 avdd avdd 0 loop1_side
XN1 nn1 sumn1 vcmi1 vcm vrefn vrefp vcm vbn1 cmc1 np1 avdd
+ avdd 0 avdd 0 0 avdd 0 avdd avdd 0 0 avdd avdd 0 loop1_side
XF1 np1 nn1 sump1 sumn1 cmc1 vcm vcmi1 vbn1 loop1_fixture

* PHASE 2
XB2 avdd 0 iref2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 bias
IIREF2 avdd iref2 10u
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
XP2 np2 sump2 vcmi2 vcm vrefp vrefn vcm vbn2 cmc2 nn2 avdd
+ 0 avdd 0 avdd avdd 0 0 avdd 0 avdd avdd 0 0 avdd loop1_side
XN2 nn2 sumn2 vcmi2 vcm vrefn vrefp vcm vbn2 cmc2 np2 avdd
+ 0 avdd 0 avdd avdd 0 0 avdd 0 avdd avdd 0 0 avdd loop1_side
XF2 np2 nn2 sump2 sumn2 cmc2 vcm vcmi2 vbn2 loop1_fixture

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
