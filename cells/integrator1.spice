.subckt integrator1 AVDD VSS INP INN VCM VREFP VREFN VCMI VBP VBPC VBNC VBN
+ P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB OUTP OUTN

* Both leaves are drawn and simulated from their extractions. The wires that join them in the drawn
* parent add 0.2 to 0.3 fF to OUTP, OUTN, sum_p, sum_n and cmc beyond the leaves' own extractions, so
* no wire estimate is kept here, where it would also be an ideal element in the schematic that LVS reads.

* AMPLIFIER
XA AVDD VSS sum_n sum_p OUTP OUTN cmc VBP VBPC VBNC ota1

* SWITCHES, CAPACITORS AND CMFB
XN AVDD VSS INP INN VCM VREFP VREFN VCMI VBN
+ P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB OUTP OUTN sum_p sum_n cmc integrator1_network

.ends integrator1
