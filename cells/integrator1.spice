.subckt integrator1 AVDD VSS INP INN VCM VREFP VREFN VCMI VBP VBPC VBNC VBN
+ P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB OUTP OUTN

* AMPLIFIER
XA AVDD VSS sum_n sum_p OUTP OUTN cmc VBP VBPC VBNC ota1

* SAMPLING CAPACITORS CS1
XCSP1 tp bp cap_cmim w=12.9u l=12.9u $ Cs1 = 1 pF, Cs1/Ci1 = 0.25 halves the swing of X1
XCSP2 tp bp cap_cmim w=12.9u l=12.9u
XCSP3 tp bp cap_cmim w=12.9u l=12.9u
XCSP4 tp bp cap_cmim w=12.9u l=12.9u
XCSN1 tn bn cap_cmim w=12.9u l=12.9u $ Cs1 = 1 pF
XCSN2 tn bn cap_cmim w=12.9u l=12.9u
XCSN3 tn bn cap_cmim w=12.9u l=12.9u
XCSN4 tn bn cap_cmim w=12.9u l=12.9u

* INTEGRATING CAPACITORS CI1
XCIP1 sum_p OUTP cap_cmim w=12.9u l=12.9u $ Ci1 = 4 pF
XCIP2 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP3 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP4 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP5 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP6 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP7 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP8 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP9 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP10 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP11 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP12 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP13 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP14 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP15 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP16 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIN1 sum_n OUTN cap_cmim w=12.9u l=12.9u $ Ci1 = 4 pF
XCIN2 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN3 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN4 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN5 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN6 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN7 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN8 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN9 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN10 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN11 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN12 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN13 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN14 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN15 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN16 sum_n OUTN cap_cmim w=12.9u l=12.9u

* INPUT AND TEST SWITCHES
XSIPN bp P1I INP VSS sg13_hv_nmos w=3u l=0.45u $ about 1 kOhm with the PMOS, 1 ns with Cs1
XSIPP bp P1IB INP AVDD sg13_hv_pmos w=6u l=0.4u $ PMOS half, twice the NMOS width
XSINN bn P1I INN VSS sg13_hv_nmos w=3u l=0.45u $ as the P side
XSINP bn P1IB INN AVDD sg13_hv_pmos w=6u l=0.4u $ as the P side
XSTPN bp P1T VCM VSS sg13_hv_nmos w=1u l=0.45u $ zero input only, small
XSTPP bp P1TB VCM AVDD sg13_hv_pmos w=2u l=0.4u $ PMOS half, twice the NMOS width
XSTNN bn P1T VCM VSS sg13_hv_nmos w=1u l=0.45u $ as the P side
XSTNP bn P1TB VCM AVDD sg13_hv_pmos w=2u l=0.4u $ as the P side

* REFERENCE SWITCHES
XRPHN bp P2D VREFP VSS sg13_hv_nmos w=3u l=0.45u $ adds about 1 ns to the phase 2 time constant
XRPHP bp P2DB VREFP AVDD sg13_hv_pmos w=6u l=0.4u $ PMOS half, twice the NMOS width
XRPLN bp P2ND VREFN VSS sg13_hv_nmos w=3u l=0.45u $ as XRPHN
XRPLP bp P2NDB VREFN AVDD sg13_hv_pmos w=6u l=0.4u $ as XRPHP
XRNHN bn P2ND VREFP VSS sg13_hv_nmos w=3u l=0.45u $ as the P side
XRNHP bn P2NDB VREFP AVDD sg13_hv_pmos w=6u l=0.4u $ as the P side
XRNLN bn P2D VREFN VSS sg13_hv_nmos w=3u l=0.45u $ as the P side
XRNLP bn P2DB VREFN AVDD sg13_hv_pmos w=6u l=0.4u $ as the P side

* TOP-PLATE SWITCHES
XTPS tp P1E VCMI VSS sg13_hv_nmos w=4u l=0.45u $ NMOS alone, VCMI leaves 1.8 V of drive
XTNS tn P1E VCMI VSS sg13_hv_nmos w=4u l=0.45u $ as the P side
XTPI tp P2E sum_p VSS sg13_hv_nmos w=4u l=0.45u $ about 1 kOhm at ss_hot, inside the loop
XTNI tn P2E sum_n VSS sg13_hv_nmos w=4u l=0.45u $ as the P side

* RESET
XRON OUTP RSTI OUTN VSS sg13_hv_nmos w=2u l=0.45u $ shorts X1, so Ci1 keeps only the common mode
XROP OUTP RSTIB OUTN AVDD sg13_hv_pmos w=4u l=0.4u $ PMOS half, twice the NMOS width
XRSP sum_p RSTI VCMI VSS sg13_hv_nmos w=2u l=0.45u $ holds the summing node at VCMI in reset, no speed needed
XRSN sum_n RSTI VCMI VSS sg13_hv_nmos w=2u l=0.45u $ as the P side

* COMMON-MODE FEEDBACK
* Cm is refreshed to VCM - VBN in phase 2 and joins Cc in phase 1, where the load on X1 is lightest.
XCCP1 OUTP cmc cap_cmim w=12.9u l=12.9u $ Cc, two units, halves the CM shift from switch charge on cmc
XCCP2 OUTP cmc cap_cmim w=12.9u l=12.9u
XCCN1 OUTN cmc cap_cmim w=12.9u l=12.9u
XCCN2 OUTN cmc cap_cmim w=12.9u l=12.9u
XCMP1 cma_p cmb_p cap_cmim w=12.9u l=12.9u $ Cm, two units, 0.4 of the error a cycle against the sink gates
XCMP2 cma_p cmb_p cap_cmim w=12.9u l=12.9u
XCMN1 cma_n cmb_n cap_cmim w=12.9u l=12.9u
XCMN2 cma_n cmb_n cap_cmim w=12.9u l=12.9u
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

* WIRE LOADS
* Estimates for the schematic, taken out once the cell is drawn.
XWOP OUTP VSS cparasitic c=30f $ estimate: output to the next stage and the CMFB
XWON OUTN VSS cparasitic c=30f
XWSP sum_p VSS cparasitic c=15f $ estimate: summing node
XWSN sum_n VSS cparasitic c=15f
XWBP bp VSS cparasitic c=20f $ estimate: bottom plates of Cs1 and four switches
XWBN bn VSS cparasitic c=20f
XWTP tp VSS cparasitic c=10f $ estimate: top plates of Cs1
XWTN tn VSS cparasitic c=10f
XWC cmc VSS cparasitic c=10f $ estimate: CMFB node

.ends integrator1
