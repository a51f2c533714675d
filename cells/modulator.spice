.subckt modulator AVDD DVDD VSS INP INN VCM VREFP VREFN IREF CLK RST TEST DOUT

* BIAS AND CLOCKS
XB AVDD VSS IREF VBP VBPC VBNC VBN VCMI bias
XCK AVDD VSS CLK RST TEST P1 P1B P1E P1EB P2 P2B P2E P2EB P1I P1IB P1T P1TB RSTI RSTIB RSTL clock_generator

* LOOP
XI1 AVDD VSS INP INN VCM VREFP VREFN VCMI VBP VBPC VBNC VBN
+ P1 P1B P1E P1EB P1I P1IB P1T P1TB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB X1P X1N integrator1
XI2 AVDD VSS X1P X1N VCM VREFP VREFN VCMI VBP VBPC VBNC VBN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB P2D P2DB P2ND P2NDB RSTI RSTIB X2P X2N integrator2
XQ AVDD VSS X2P X2N P1 RSTL D DB comparator
XDAC AVDD VSS P2 D P2D P2DB P2ND P2NDB dac_driver

* OUTPUT
XO DVDD VSS DB DOUT output_inverter

* WIRE LOADS
* Estimates for the schematic: phase lines run along both integrators.
XWP1 P1 VSS cparasitic c=60f $ estimate: both integrators and the comparator
XWP1B P1B VSS cparasitic c=60f $ estimate, as XWP1
XWP2 P2 VSS cparasitic c=60f $ estimate, as XWP1
XWP2B P2B VSS cparasitic c=60f $ estimate, as XWP1
XWP1E P1E VSS cparasitic c=40f $ estimate: top-plate switches of both integrators
XWP1EB P1EB VSS cparasitic c=40f $ estimate, as XWP1E
XWP2E P2E VSS cparasitic c=40f $ estimate, as XWP1E
XWP2EB P2EB VSS cparasitic c=40f $ estimate, as XWP1E
XWD P2D VSS cparasitic c=40f $ estimate: reference switches of both integrators
XWDB P2DB VSS cparasitic c=40f $ estimate, as XWD
XWND P2ND VSS cparasitic c=40f $ estimate, as XWD
XWNDB P2NDB VSS cparasitic c=40f $ estimate, as XWD
XWR RSTI VSS cparasitic c=30f $ estimate: reset switches of both integrators
XWRB RSTIB VSS cparasitic c=30f $ estimate, as XWR
XWX1P X1P VSS cparasitic c=20f $ estimate: X1 to integrator 2
XWX1N X1N VSS cparasitic c=20f $ estimate, as XWX1P
XWX2P X2P VSS cparasitic c=15f $ estimate: X2 to the comparator
XWX2N X2N VSS cparasitic c=15f $ estimate, as XWX2P
XWV VCMI VSS cparasitic c=40f $ estimate: VCMI to both integrators

.ends modulator
