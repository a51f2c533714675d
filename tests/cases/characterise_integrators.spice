* Integrator networks for the capacitor count
.subckt integrator1_network AVDD VSS INP INN VCM VREFP VREFN VCMI VBN P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB OUTP OUTN sum_p sum_n cmc
X0 bn P2DB VREFN AVDD sg13_hv_pmos w=6e-06 l=0.4u ng=1 ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05 pre_layout=0
X1 sum_p OUTP cap_cmim l=12.9u w=12.9u
X2 sum_n OUTN cap_cmim l=12.9u w=12.9u
X3 bn P1I INN VSS sg13_hv_nmos w=3e-06 l=0.45u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 pre_layout=0
X4 tp bp cap_cmim l=12.9u w=12.9u
X5 tn bn cap_cmim l=12.9u w=12.9u
X6 OUTP sum_p cap_cmim l=12.9u w=12.9u
X7 OUTN sum_n cap_cmim l=12.9u w=12.9u
X8 OUTP cmc cap_cmim l=12.9u w=12.9u
X9 OUTN cmc cap_cmim l=12.9u w=12.9u
X10 xcm_cma_p xcm_cmb_p cap_cmim l=12.9u w=12.9u
X11 xcm_cma_n xcm_cmb_n cap_cmim l=12.9u w=12.9u
X12 bp tp cap_cmim l=12.9u w=12.9u
X13 bn tn cap_cmim l=12.9u w=12.9u
X14 sum_p OUTP cap_cmim l=12.9u w=12.9u
X15 sum_n OUTN cap_cmim l=12.9u w=12.9u
X16 sum_p OUTP cap_cmim l=12.9u w=12.9u
X17 sum_n OUTN cap_cmim l=12.9u w=12.9u
X18 sum_p OUTP cap_cmim l=12.9u w=12.9u
X19 sum_n OUTN cap_cmim l=12.9u w=12.9u
X20 sum_p OUTP cap_cmim l=12.9u w=12.9u
X21 sum_n OUTN cap_cmim l=12.9u w=12.9u
X22 tp bp cap_cmim l=12.9u w=12.9u
X23 tn bn cap_cmim l=12.9u w=12.9u
X24 sum_p OUTP cap_cmim l=12.9u w=12.9u
X25 sum_n OUTN cap_cmim l=12.9u w=12.9u
X26 sum_p OUTP cap_cmim l=12.9u w=12.9u
X27 sum_n OUTN cap_cmim l=12.9u w=12.9u
X28 sum_p OUTP cap_cmim l=12.9u w=12.9u
X29 sum_n OUTN cap_cmim l=12.9u w=12.9u
X30 sum_p OUTP cap_cmim l=12.9u w=12.9u
X31 sum_n OUTN cap_cmim l=12.9u w=12.9u
X32 sum_p OUTP cap_cmim l=12.9u w=12.9u
X33 sum_n OUTN cap_cmim l=12.9u w=12.9u
X34 tp bp cap_cmim l=12.9u w=12.9u
X35 tn bn cap_cmim l=12.9u w=12.9u
X36 sum_p OUTP cap_cmim l=12.9u w=12.9u
X37 sum_n OUTN cap_cmim l=12.9u w=12.9u
X38 sum_p OUTP cap_cmim l=12.9u w=12.9u
X39 sum_n OUTN cap_cmim l=12.9u w=12.9u
X40 sum_p OUTP cap_cmim l=12.9u w=12.9u
X41 sum_n OUTN cap_cmim l=12.9u w=12.9u
X42 sum_p OUTP cap_cmim l=12.9u w=12.9u
X43 sum_n OUTN cap_cmim l=12.9u w=12.9u
X44 sum_p OUTP cap_cmim l=12.9u w=12.9u
X45 sum_n OUTN cap_cmim l=12.9u w=12.9u
.ends integrator1_network

.subckt sc_cmfb AVDD VSS OUTP OUTN VCM VBN cmc P1 P1B P2 P2B
XCCP1 OUTP cmc cap_cmim w=12.9u l=12.9u
XCCN1 OUTN cmc cap_cmim w=12.9u l=12.9u
XCMP1 cma_p cmb_p cap_cmim w=12.9u l=12.9u
XCMN1 cma_n cmb_n cap_cmim w=12.9u l=12.9u
.ends sc_cmfb

.subckt integrator2_network AVDD VSS INP INN VCM VREFP VREFN VCMI VBN P1 P1B P1E P1EB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB OUTP OUTN sum_p sum_n cmc
XCSP1 tp bp cap_cmim w=12.9u l=12.9u
XCSP2 tp bp cap_cmim w=12.9u l=12.9u
XCSN1 tn bn cap_cmim w=12.9u l=12.9u
XCSN2 tn bn cap_cmim w=12.9u l=12.9u
XCDP1 tp dp cap_cmim w=12.9u l=12.9u
XCDN1 tn dn cap_cmim w=12.9u l=12.9u
XCIP1 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIP2 sum_p OUTP cap_cmim w=12.9u l=12.9u
XCIN1 sum_n OUTN cap_cmim w=12.9u l=12.9u
XCIN2 sum_n OUTN cap_cmim w=12.9u l=12.9u
XS1 tp P1 INP VSS sg13_hv_nmos w=1e-06 l=0.45u ng=1
XS2 tn P1 INN VSS sg13_hv_nmos w=1e-06 l=0.45u ng=1
XCM AVDD VSS OUTP OUTN VCM VBN cmc P1 P1B P2 P2B sc_cmfb
.ends integrator2_network
