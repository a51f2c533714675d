.subckt bias AVDD VSS IREF VBP VBPC VBNC VBN VCMI

* REFERENCE MIRROR
XREF1 IREF IREF VSS VSS sg13_hv_nmos w=3u l=5u $ diode for the 10 uA reference, 6 um as two 3 um segments of the mirror row
XREF2 IREF IREF VSS VSS sg13_hv_nmos w=3u l=5u $ second segment of the reference diode
XMIRP VBP IREF VSS VSS sg13_hv_nmos w=3u l=5u $ 5 uA for the source gate diode
XMIRC VBPC IREF VSS VSS sg13_hv_nmos w=3u l=5u $ 5 uA for the PMOS cascode gate

* PMOS SOURCE GATE
XDIOP VBP VBP AVDD AVDD sg13_hv_pmos w=6u l=4u $ 5 uA at the OTA1 top source density

* PMOS CASCODE GATE
XRPC AVDD PCS VSS rppd w=0.5u l=211u b=0 $ 108 kOhm, sets about 0.55 V across the top sources
XDIOPC VBPC VBPC PCS AVDD sg13_hv_pmos w=5u l=0.8u $ 5 uA at the OTA1 PMOS cascode density

* NMOS CASCODE GATE
XSRCNC VBNC VBP AVDD AVDD sg13_hv_pmos w=6u l=4u $ 5 uA
XDIONC VBNC VBNC NCS VSS sg13_hv_nmos w=8u l=0.8u $ 5 uA at the OTA1 NMOS cascode density
XRNC NCS VSS VSS rppd w=0.5u l=230u b=0 $ 118 kOhm, sets about 0.6 V across the folding sinks

* SINK REPLICA
* One output branch of OTA1 at a quarter of the top source current, so VBN is the CMC level
* that balances the OTA with its outputs at VCM.
XSRCR REPT VBP AVDD AVDD sg13_hv_pmos w=6u l=4u $ copy of a top source
XCASPR VBN VBPC REPT AVDD sg13_hv_pmos w=5u l=0.8u $ copy of a PMOS cascode
XCASNR VBN VBNC REPF VSS sg13_hv_nmos w=8u l=0.8u $ copy of an NMOS cascode
XSINKR REPF VBN VSS VSS sg13_hv_nmos w=3u l=5u $ 40 um over 14 would be 2.86 um, widened because its narrow-width shift put VBN 10 mV high

* COMMON-MODE INPUT LEVEL
XRCM1 AVDD CM1 VSS rppd w=0.5u l=230u b=0 $ 118 kOhm unit, four above VCMI and two below for AVDD/3
XRCM2 CM1 CM2 VSS rppd w=0.5u l=230u b=0 $ divider unit
XRCM3 CM2 CM3 VSS rppd w=0.5u l=230u b=0 $ divider unit
XRCM4 CM3 VCMI VSS rppd w=0.5u l=230u b=0 $ divider unit
XRCM5 VCMI CM5 VSS rppd w=0.5u l=230u b=0 $ divider unit
XRCM6 CM5 VSS VSS rppd w=0.5u l=230u b=0 $ divider unit
XCCM1 VCMI VSS cap_cmim w=12.9u l=12.9u $ decoupling, about 1 pF with the other three
XCCM2 VCMI VSS cap_cmim w=12.9u l=12.9u $ decoupling
XCCM3 VCMI VSS cap_cmim w=12.9u l=12.9u $ decoupling
XCCM4 VCMI VSS cap_cmim w=12.9u l=12.9u $ decoupling

.ends bias
