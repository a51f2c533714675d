.subckt integrator2_network AVDD VSS INP INN VCM VREFP VREFN VCMI VBN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB OUTP OUTN sum_p sum_n cmc

* The switches and capacitors of integrator 2 around its OTA (Cs2 = 2 units and Cd2 = 1 unit on
* shared top plates, Ci2 = 2 units), with the SC CMFB and the wire estimates. The OTA connects at
* OUTP, OUTN, sum_p, sum_n and cmc, so the loop bench breaks the loop between them with this same
* subcircuit.

* SAMPLING CAPACITORS
* Cs2 and Cd2 share their top plates and top-plate switches.
XCSP1 tp bp cap_cmim w=12.9u l=12.9u $ Cs2 = 2 units, X1 enters with a gain of one
XCSP2 tp bp cap_cmim w=12.9u l=12.9u $ unit of Cs2
XCSN1 tn bn cap_cmim w=12.9u l=12.9u $ Cs2 = 2 units
XCSN2 tn bn cap_cmim w=12.9u l=12.9u $ unit of Cs2
XCDP1 tp dp cap_cmim w=12.9u l=12.9u $ Cd2 = 1 unit, the reference enters with a gain of one half
XCDN1 tn dn cap_cmim w=12.9u l=12.9u $ Cd2 = 1 unit

* INTEGRATING CAPACITORS CI2
XCIP1 sum_p OUTP cap_cmim w=12.9u l=12.9u $ Ci2 = 2 units
XCIP2 sum_p OUTP cap_cmim w=12.9u l=12.9u $ unit of Ci2
XCIN1 sum_n OUTN cap_cmim w=12.9u l=12.9u $ Ci2 = 2 units
XCIN2 sum_n OUTN cap_cmim w=12.9u l=12.9u $ unit of Ci2

* X1 SWITCHES
XSIPN bp P1 INP VSS sg13_hv_nmos w=2u l=0.45u $ about 1.5 kOhm with the PMOS, 1 ns with Cs2
XSIPP bp P1B INP AVDD sg13_hv_pmos w=4u l=0.4u $ PMOS half, twice the NMOS width
XSINN bn P1 INN VSS sg13_hv_nmos w=2u l=0.45u $ as the P side
XSINP bn P1B INN AVDD sg13_hv_pmos w=4u l=0.4u $ as the P side
XSCPN bp P2 VCM VSS sg13_hv_nmos w=2u l=0.45u $ Cs2 bottom plate to VCM, as the X1 switch
XSCPP bp P2B VCM AVDD sg13_hv_pmos w=4u l=0.4u $ PMOS half, twice the NMOS width
XSCNN bn P2 VCM VSS sg13_hv_nmos w=2u l=0.45u $ as the P side
XSCNP bn P2B VCM AVDD sg13_hv_pmos w=4u l=0.4u $ as the P side

* REFERENCE SWITCHES
XDCPN dp P1 VCM VSS sg13_hv_nmos w=1u l=0.45u $ one unit only, small
XDCPP dp P1B VCM AVDD sg13_hv_pmos w=2u l=0.4u $ PMOS half, twice the NMOS width
XDCNN dn P1 VCM VSS sg13_hv_nmos w=1u l=0.45u $ as the P side
XDCNP dn P1B VCM AVDD sg13_hv_pmos w=2u l=0.4u $ as the P side
XRPHN dp P2D VREFP VSS sg13_hv_nmos w=1u l=0.45u $ one unit of Cd2, small
XRPHP dp P2DB VREFP AVDD sg13_hv_pmos w=2u l=0.4u $ PMOS half, twice the NMOS width
XRPLN dp P2ND VREFN VSS sg13_hv_nmos w=1u l=0.45u $ as XRPHN
XRPLP dp P2NDB VREFN AVDD sg13_hv_pmos w=2u l=0.4u $ as XRPHP
XRNHN dn P2ND VREFP VSS sg13_hv_nmos w=1u l=0.45u $ as the P side
XRNHP dn P2NDB VREFP AVDD sg13_hv_pmos w=2u l=0.4u $ as the P side
XRNLN dn P2D VREFN VSS sg13_hv_nmos w=1u l=0.45u $ as the P side
XRNLP dn P2DB VREFN AVDD sg13_hv_pmos w=2u l=0.4u $ as the P side

* TOP-PLATE SWITCHES
XTPS tp P1E VCMI VSS sg13_hv_nmos w=3u l=0.45u $ NMOS alone, VCMI leaves 1.8 V of drive
XTNS tn P1E VCMI VSS sg13_hv_nmos w=3u l=0.45u $ as the P side
XTPI tp P2E sum_p VSS sg13_hv_nmos w=3u l=0.45u $ as XTPS
XTNI tn P2E sum_n VSS sg13_hv_nmos w=3u l=0.45u $ as the P side

* RESET
XRON OUTP RSTI OUTN VSS sg13_hv_nmos w=2u l=0.45u $ shorts X2, so Ci2 keeps only the common mode
XROP OUTP RSTIB OUTN AVDD sg13_hv_pmos w=4u l=0.4u $ PMOS half, twice the NMOS width
XRSP sum_p RSTI VCMI VSS sg13_hv_nmos w=2u l=0.45u $ holds the summing node at VCMI in reset, no speed needed
XRSN sum_n RSTI VCMI VSS sg13_hv_nmos w=2u l=0.45u $ as the P side

* COMMON-MODE FEEDBACK
* The shared SC CMFB, with its cmc node on the sink gates of OTA2.
XCM AVDD VSS OUTP OUTN VCM VBN cmc P1 P1B P2 P2B sc_cmfb

* WIRE LOADS
* Estimates for the schematic.
XWOP OUTP VSS cparasitic c=30f $ estimate: output to the comparator and the CMFB
XWON OUTN VSS cparasitic c=30f $ estimate, as XWOP
XWSP sum_p VSS cparasitic c=10f $ estimate: summing node
XWSN sum_n VSS cparasitic c=10f $ estimate, as XWSP
XWBP bp VSS cparasitic c=15f $ estimate: bottom plates of Cs2 and the X1 wire
XWBN bn VSS cparasitic c=15f $ estimate, as XWBP
XWTP tp VSS cparasitic c=10f $ estimate: shared top plates
XWTN tn VSS cparasitic c=10f $ estimate, as XWTP
XWC cmc VSS cparasitic c=10f $ estimate: CMFB node

.ends integrator2_network
