.subckt dac_driver AVDD VSS P2 D P2D P2DB P2ND P2NDB

* DECISION INVERSE
xd0 D decision_b AVDD VSS dac_driver_inv wn=1u wp=2.5u $ one NAND input, settles within phase 1

* P2 AND D
* Both gates are static NAND2s, so P2DB and P2NDB are driven in every phase. P2 takes the NMOS next to the
* output, and the D NMOS below it is already on when P2 rises.
* The stack node between the NMOS would float through phase 1 while D is low, and the D fall kicks it 0.35 V
* below VSS at ff_cold. A small PMOS on the same input holds it at AVDD instead.
xa1p P2DB P2 AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=2 $ high threshold, P2DB rises 0.32 ns after P2 at ss_hot
xa1q P2DB D AVDD AVDD sg13_hv_pmos w=2u l=0.4u $ holds P2DB through phase 2 while D is low
xa1n P2DB P2 stack_d VSS sg13_hv_nmos w=6u l=0.45u $ 0.15 pF in series with xa1m
xa1m stack_d D VSS VSS sg13_hv_nmos w=6u l=0.45u $ as wide as xa1n, settled before P2 rises
xa1k stack_d D AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ loaded by the stack node alone
xa2 P2DB P2D AVDD VSS dac_driver_inv wn=8u wp=4u $ low threshold, P2D falls 0.42 ns after P2 at ss_hot

* P2 AND NOT D
xb1p P2NDB P2 AVDD AVDD sg13_hv_pmos w=12u l=0.4u ng=2 $ high threshold, P2NDB rises 0.32 ns after P2 at ss_hot
xb1q P2NDB decision_b AVDD AVDD sg13_hv_pmos w=2u l=0.4u $ holds P2NDB through phase 2 while D is high
xb1n P2NDB P2 stack_nd VSS sg13_hv_nmos w=6u l=0.45u $ 0.15 pF in series with xb1m
xb1m stack_nd decision_b VSS VSS sg13_hv_nmos w=6u l=0.45u $ as wide as xb1n, settled before P2 rises
xb1k stack_nd decision_b AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ loaded by the stack node alone
xb2 P2NDB P2ND AVDD VSS dac_driver_inv wn=8u wp=4u $ low threshold, P2ND falls 0.42 ns after P2 at ss_hot

* GATES
.subckt dac_driver_inv a y vdd vss wn=1u wp=2.5u
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u $ minimum length, width per instance
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u $ minimum length, width per instance
.ends dac_driver_inv

.ends dac_driver
