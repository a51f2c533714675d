.subckt integrator1_network AVDD VSS INP INN VCM VREFP VREFN VCMI VBN
+ P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB OUTP OUTN sum_p sum_n cmc

* The switches and capacitors of integrator 1 around its OTA (Cs1 = 4 units, Ci1 = 16 units), with the
* SC CMFB. The cell is drawn, so it carries no wire estimates and is simulated from its extraction. The
* OTA connects at OUTP, OUTN, sum_p, sum_n and cmc, so the loop bench breaks the loop between them with
* this same subcircuit.

* SAMPLING CAPACITORS CS1
XCSP1 tp bp cap_cmim w=12.9u l=12.9u $ Cs1 = 1 pF, Cs1/Ci1 = 0.25 halves the swing of X1
XCSP2 tp bp cap_cmim w=12.9u l=12.9u $ unit of Cs1
XCSP3 tp bp cap_cmim w=12.9u l=12.9u $ unit of Cs1
XCSP4 tp bp cap_cmim w=12.9u l=12.9u $ unit of Cs1
XCSN1 tn bn cap_cmim w=12.9u l=12.9u $ Cs1 = 1 pF
XCSN2 tn bn cap_cmim w=12.9u l=12.9u $ unit of Cs1
XCSN3 tn bn cap_cmim w=12.9u l=12.9u $ unit of Cs1
XCSN4 tn bn cap_cmim w=12.9u l=12.9u $ unit of Cs1

* INTEGRATING CAPACITORS CI1
XCIP1 sum_p OUTP cap_cmim w=12.9u l=12.9u $ Ci1 = 4 pF
XCIP2 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP3 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP4 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP5 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP6 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP7 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP8 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP9 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP10 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP11 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP12 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP13 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP14 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP15 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIP16 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN1 sum_n OUTN cap_cmim w=12.9u l=12.9u $ Ci1 = 4 pF
XCIN2 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN3 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN4 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN5 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN6 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN7 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN8 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN9 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN10 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN11 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN12 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN13 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN14 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN15 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1
XCIN16 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci1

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
* The shared SC CMFB, with its cmc node on the sink gates of OTA1.
XCM AVDD VSS OUTP OUTN VCM VBN cmc P1 P1B P2 P2B sc_cmfb

.ends integrator1_network
