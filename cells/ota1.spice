.subckt ota1 AVDD VSS VIP VIN VOP VON CMC VBP VBPC VBNC

* TAIL SOURCE
XTAIL TAIL VBP AVDD AVDD sg13_hv_pmos w=120u l=4u ng=12 $ 100 uA at the top source density, 10 um fingers

* INPUT PAIR
XINP1 FOLDN VIP TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ 4 x 48 um2 a side for 0.46 mV Vth sigma, wide for gm/Id near 12, 9.6 um fingers
XINP2 FOLDN VIP TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ segment of XINP1
XINP3 FOLDN VIP TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ segment of XINP1
XINP4 FOLDN VIP TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ segment of XINP1
XINN1 FOLDP VIN TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ matches XINP1
XINN2 FOLDP VIN TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ segment of XINN1
XINN3 FOLDP VIN TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ segment of XINN1
XINN4 FOLDP VIN TAIL TAIL sg13_hv_pmos w=48u l=1u ng=5 $ segment of XINN1

* FOLDING SINKS
XSINKN1 FOLDN CMC VSS VSS sg13_hv_nmos w=10u l=5u $ 4 x 50 um2 a side, long so gm stays near 0.54 of the input pair
XSINKN2 FOLDN CMC VSS VSS sg13_hv_nmos w=10u l=5u $ segment of XSINKN1
XSINKN3 FOLDN CMC VSS VSS sg13_hv_nmos w=10u l=5u $ segment of XSINKN1
XSINKN4 FOLDN CMC VSS VSS sg13_hv_nmos w=10u l=5u $ segment of XSINKN1
XSINKP1 FOLDP CMC VSS VSS sg13_hv_nmos w=10u l=5u $ matches XSINKN1
XSINKP2 FOLDP CMC VSS VSS sg13_hv_nmos w=10u l=5u $ segment of XSINKP1
XSINKP3 FOLDP CMC VSS VSS sg13_hv_nmos w=10u l=5u $ segment of XSINKP1
XSINKP4 FOLDP CMC VSS VSS sg13_hv_nmos w=10u l=5u $ segment of XSINKP1

* NMOS CASCODES
XCASNN VON VBNC FOLDN VSS sg13_hv_nmos w=32u l=0.8u ng=4 $ 20 uA, wide and short to keep the folding-node pole high
XCASNP VOP VBNC FOLDP VSS sg13_hv_nmos w=32u l=0.8u ng=4 $ matches XCASNN

* PMOS CASCODES
XCASPN VON VBPC TOPN AVDD sg13_hv_pmos w=20u l=0.8u ng=2 $ 20 uA, short for a low saturation voltage at the top of the swing
XCASPP VOP VBPC TOPP AVDD sg13_hv_pmos w=20u l=0.8u ng=2 $ matches XCASPN

* TOP SOURCES
XTOPN TOPN VBP AVDD AVDD sg13_hv_pmos w=24u l=4u ng=4 $ 20 uA, 96 um2 with gm 0.13 of the input pair; four 6 um fingers, common-centroid with XTOPP
XTOPP TOPP VBP AVDD AVDD sg13_hv_pmos w=24u l=4u ng=4 $ matches XTOPN

.ends ota1
