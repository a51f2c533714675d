.subckt dac_driver AVDD VSS P2 D P2D P2DB P2ND P2NDB

* DECISION RAILS
* The NMOS of each output NAND ends on a rail made from D instead of on VSS, which makes the rail inverter the D half of the NAND stack.
* While its rail is at AVDD, an output stays high because both ends of its NMOS sit near AVDD.
xd0 D decision_b AVDD VSS dac_driver_inv wn=6u wp=3u $ sinks the P2DB discharge
xd1 decision_b decision AVDD VSS dac_driver_inv wn=6u wp=3u $ sinks the P2NDB discharge

* P2 AND D
xa1p P2DB P2 AVDD AVDD sg13_hv_pmos w=10u l=0.4u $ high threshold, answers early on the P2 fall
xa1n P2DB P2 decision_b VSS sg13_hv_nmos w=6u l=0.45u $ 0.15 pF in series with the rail NMOS
xa2 P2DB P2D AVDD VSS dac_driver_inv wn=3u wp=6u $ 0.15 pF, within 1 ns of P2

* P2 AND NOT D
xb1p P2NDB P2 AVDD AVDD sg13_hv_pmos w=10u l=0.4u $ high threshold, answers early on the P2 fall
xb1n P2NDB P2 decision VSS sg13_hv_nmos w=6u l=0.45u $ 0.15 pF in series with the rail NMOS
xb2 P2NDB P2ND AVDD VSS dac_driver_inv wn=3u wp=6u $ 0.15 pF, within 1 ns of P2

* GATES
.subckt dac_driver_inv a y vdd vss wn=1u wp=2.5u
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u $ minimum length, width per instance
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u $ minimum length, width per instance
.ends dac_driver_inv

.ends dac_driver
