* DC fixture of an integrator's loop benches, open above 1 Hz at the default 1e12 H. The summing nodes
* follow the outputs less (VCM - VCMI) and less half of DRIVE each (tie DRIVE to 0 to hold the running
* point, or sweep it to walk the output across its swing), so the OTA sits with its inputs at VCMI,
* and CMC holds the output common mode at VCM.
.subckt integrator_fixture outp outn sump sumn cmc vcm vcmi vbn drive l=1e12
BSP shiftp 0 V=v(outp)-v(vcm)+v(vcmi)+v(drive)/2
BSN shiftn 0 V=v(outn)-v(vcm)+v(vcmi)-v(drive)/2
LSP shiftp sump {l}
LSN shiftn sumn {l}
BCM hold 0 V=v(vbn)+10*((v(outp)+v(outn))/2-v(vcm))
LCM hold cmc {l}
.ends integrator_fixture
