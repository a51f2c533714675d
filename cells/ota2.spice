.subckt ota2 AVDD VSS VIP VIN VOP VON CMC VBP VBPC VBNC

* TAIL SOURCE
XTAIL TAIL VBP AVDD AVDD sg13_hv_pmos w=60u l=4u ng=6 $ 50 uA, half the OTA1 width

* INPUT PAIR
XINP FOLDN VIP TAIL TAIL sg13_hv_pmos w=96u l=1u ng=10 $ half the OTA1 width at equal length, one device because integrator 1 divides its offset
XINN FOLDP VIN TAIL TAIL sg13_hv_pmos w=96u l=1u ng=10 $ matches XINP

* FOLDING SINKS
* The 5 um segments balance at a CMC 4 to 7 mV above VBN because of the narrow-width shift,
* so the integrator 2 output common mode sits that much above VCM.
XSINKN FOLDN CMC VSS VSS sg13_hv_nmos w=20u l=5u ng=4 $ half the OTA1 width, 5 um fingers as in OTA1's segments
XSINKP FOLDP CMC VSS VSS sg13_hv_nmos w=20u l=5u ng=4 $ matches XSINKN

* NMOS CASCODES
XCASNN VON VBNC FOLDN VSS sg13_hv_nmos w=16u l=0.8u ng=2 $ 10 uA, half the OTA1 width
XCASNP VOP VBNC FOLDP VSS sg13_hv_nmos w=16u l=0.8u ng=2 $ matches XCASNN

* PMOS CASCODES
XCASPN VON VBPC TOPN AVDD sg13_hv_pmos w=10u l=0.8u $ 10 uA, half the OTA1 width
XCASPP VOP VBPC TOPP AVDD sg13_hv_pmos w=10u l=0.8u $ matches XCASPN

* TOP SOURCES
XTOPN TOPN VBP AVDD AVDD sg13_hv_pmos w=12u l=4u $ 10 uA, half the OTA1 width
XTOPP TOPP VBP AVDD AVDD sg13_hv_pmos w=12u l=4u $ matches XTOPN

.ends ota2
