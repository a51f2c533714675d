.subckt sc_cmfb AVDD VSS OUTP OUTN VCM VBN cmc P1 P1B P2 P2B

* Switched-capacitor common-mode feedback of both integrators. Cm is refreshed to VCM - VBN in
* phase 2 and joins Cc in phase 1, where the load on the integrator output is lightest, so cmc
* settles at the sink gate level that holds the output common mode at VCM.
XCCP1 OUTP cmc cap_cmim w=12.9u l=12.9u $ Cc, two units, halves the CM shift from switch charge on cmc
XCCP2 OUTP cmc cap_cmim w=12.9u l=12.9u $ unit of Cc
XCCN1 OUTN cmc cap_cmim w=12.9u l=12.9u $ unit of Cc
XCCN2 OUTN cmc cap_cmim w=12.9u l=12.9u $ unit of Cc
XCMP1 cma_p cmb_p cap_cmim w=12.9u l=12.9u $ Cm, two units, 0.4 of the error a cycle against the sink gates
XCMP2 cma_p cmb_p cap_cmim w=12.9u l=12.9u $ unit of Cm
XCMN1 cma_n cmb_n cap_cmim w=12.9u l=12.9u $ unit of Cm
XCMN2 cma_n cmb_n cap_cmim w=12.9u l=12.9u $ unit of Cm
XMAPN cma_p P2 VCM VSS sg13_hv_nmos w=1u l=0.45u $ common mode only, small
XMAPP cma_p P2B VCM AVDD sg13_hv_pmos w=2u l=0.4u $ PMOS half, twice the NMOS width
XMANN cma_n P2 VCM VSS sg13_hv_nmos w=1u l=0.45u $ as the P side
XMANP cma_n P2B VCM AVDD sg13_hv_pmos w=2u l=0.4u $ as the P side
XMBP cmb_p P2 VBN VSS sg13_hv_nmos w=0.5u l=0.45u $ small, its charge lands on Cm
XMBN cmb_n P2 VBN VSS sg13_hv_nmos w=0.5u l=0.45u $ as the P side
XMOPN cma_p P1 OUTP VSS sg13_hv_nmos w=1u l=0.45u $ common mode only, small
XMOPP cma_p P1B OUTP AVDD sg13_hv_pmos w=2u l=0.4u $ PMOS half, twice the NMOS width
XMONN cma_n P1 OUTN VSS sg13_hv_nmos w=1u l=0.45u $ as the P side
XMONP cma_n P1B OUTN AVDD sg13_hv_pmos w=2u l=0.4u $ as the P side
XMCP cmb_p P1 cmc VSS sg13_hv_nmos w=0.5u l=0.45u $ small, its charge on cmc shifts the output CM
XMCN cmb_n P1 cmc VSS sg13_hv_nmos w=0.5u l=0.45u $ as the P side

.ends sc_cmfb
