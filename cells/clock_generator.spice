.subckt clock_generator AVDD VSS CLK RST TEST P1 P1B P1E P1EB P2 P2B P2E P2EB P1I P1IB P1T P1TB RSTI RSTIB RSTL

* CLOCK INPUT
xc0 CLK clock_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ drives one set gate

* PHASE 1
* set1 is high only while CLK is high and P2 is low, so gap1 cannot rise before P2 has fallen.
* Each delay resistor sits in a pull-up branch only, which delays one edge and leaves the other one fast.
xa1 clock_b P2 set1 set1_stack AVDD VSS clock_generator_nor2 wn=1u wp=8u $ wide, so xa1r and not the PMOS stack sets the gap at ss_hot
xa1r set1 gap1 VSS rppd w=0.5u l=48u b=0 $ 25 kOhm, sets the non-overlap gap, 3.4 ns at ff_cold
xa1n gap1 clock_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ ends the phase within 1 ns
xa1c gap1 VSS cap_cmim w=12.9u l=12.9u $ one unit, sets the non-overlap gap
xa2 gap1 early1_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ trips with xa5 on the slow gap1 ramp
* The lead is the lead RC less this slow stage, whose delay grows more from ff_cold to ss_hot than the RC does.
xa2n early1_slow early1_b VSS VSS sg13_hv_nmos w=0.35u l=2.5u $ delays the P1E fall by 0.7 ns at ff_cold and 1.9 ns at ss_hot; narrow, so its gate kicks early1_slow under 40 mV below VSS
xa2p early1_slow early1_b AVDD AVDD sg13_hv_pmos w=2.5u l=0.4u $ leaves the P1E rise fast
xa2s early1_slow early1_late_b AVDD VSS clock_generator_inv wn=4u wp=10u $ load of xa2n, large, so its wiring moves the delay little
xa3 early1_late_b P1E AVDD VSS clock_generator_inv wn=2u wp=5u $ 0.1 pF, edges under 1 ns
xa4 P1E P1EB AVDD VSS clock_generator_inv wn=3u wp=7.5u $ one gate delay behind P1E
xa5p lead1_top gap1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ feeds the lead resistor and xa5b
xa5m lead1_top gap1 VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds lead1_top low through the phase
xa5r lead1_top lead1 VSS rppd w=0.5u l=16.5u b=0 $ 8.6 kOhm, sets the P1E lead, 2.4 to 3.6 ns over the corners
xa5n lead1 gap1 VSS VSS sg13_hv_nmos w=4u l=0.45u $ starts P1 together with P1E
xa5c lead1 VSS cap_cmim w=12.9u l=12.9u $ one unit, sets the P1E lead
* Once P1 starts to fall, xa5b shorts the lead resistor and P1 finishes its fall without following the RC ramp.
xa5b lead1 P1 lead1_top AVDD sg13_hv_pmos w=4u l=0.4u $ as strong as xa5p
xa6 lead1 P1 AVDD VSS clock_generator_inv wn=4u wp=40u $ high threshold, where the lead1 crossing moves least between corners
xa7 P1 P1B AVDD VSS clock_generator_inv wn=9u wp=22u $ a fast P1B rise keeps P2 wide at ss_hot

* TEST GATING
* The static input of each NOR2 drives the top of its PMOS stack, so a disabled gate holds its stack node at VSS.
xt0 TEST test_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ one NOR2 input
xa8 TEST lead1 P1I p1i_stack AVDD VSS clock_generator_nor2 wn=1u wp=16u $ threshold near xa6's, so P1I follows P1
xa9 P1I P1IB AVDD VSS clock_generator_inv wn=1.5u wp=4u $ 0.05 pF, one gate delay behind P1I
xa10 test_b lead1 P1T p1t_stack AVDD VSS clock_generator_nor2 wn=1u wp=16u $ as xa8
xa11 P1T P1TB AVDD VSS clock_generator_inv wn=1.5u wp=4u $ as xa9

* PHASE 2
xb1 CLK P1 set2 set2_stack AVDD VSS clock_generator_nor2 wn=1u wp=8u $ as xa1
xb1r set2 gap2 VSS rppd w=0.5u l=48u b=0 $ as xa1r
xb1n gap2 CLK VSS VSS sg13_hv_nmos w=1u l=0.45u $ as xa1n
xb1c gap2 VSS cap_cmim w=12.9u l=12.9u $ as xa1c
xb2 gap2 early2_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ as xa2
xb2n early2_slow early2_b VSS VSS sg13_hv_nmos w=0.35u l=2.5u $ as xa2n
xb2p early2_slow early2_b AVDD AVDD sg13_hv_pmos w=2.5u l=0.4u $ as xa2p
xb2s early2_slow early2_late_b AVDD VSS clock_generator_inv wn=4u wp=10u $ as xa2s
xb3 early2_late_b P2E AVDD VSS clock_generator_inv wn=2u wp=5u $ as xa3
xb4 P2E P2EB AVDD VSS clock_generator_inv wn=3u wp=7.5u $ as xa4
xb5p lead2_top gap2 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ as xa5p
xb5m lead2_top gap2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ as xa5m
* The lead resistor is longer than in phase 1 because lead2 carries no TEST gating load.
xb5r lead2_top lead2 VSS rppd w=0.5u l=18.5u b=0 $ 9.6 kOhm, sets the P2E lead with P2 just ahead of P1, for the DAC driver's gate delay
xb5n lead2 gap2 VSS VSS sg13_hv_nmos w=4u l=0.45u $ as xa5n
xb5c lead2 VSS cap_cmim w=12.9u l=12.9u $ as xa5c
xb5b lead2 P2 lead2_top AVDD sg13_hv_pmos w=4u l=0.4u $ as xa5b
xb6 lead2 P2 AVDD VSS clock_generator_inv wn=4u wp=40u $ as xa6
xb7 P2 P2B AVDD VSS clock_generator_inv wn=9u wp=22u $ a fast P2B rise keeps P1 wide at ss_hot

* RESET SYNCHRONIZER
* RSTI is RST sampled at the CLK rise. reset_early takes RSTI at each P1 rise and reset_late takes
* reset_early at each P2 fall, so RSTL, their OR, rises at a P1 rise and falls in the gap after a P2
* fall. D therefore changes only in phase 1, and RSTL holds D low through the first decision after RSTI
* falls. Every latch is a pair of transmission gates around two inverters, so every node is driven.
xs0 CLK reset_clock_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ keeps the synchronizer off clock_b

* reset master, transparent while CLK is low
xs1n RST reset_clock_b reset_master VSS sg13_hv_nmos w=1u l=0.45u $ small logic device
xs1p RST CLK reset_master AVDD sg13_hv_pmos w=2u l=0.4u $ twice the NMOS width
xs2 reset_master reset_master_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xs3 reset_master_b reset_master_hold AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xs4n reset_master_hold CLK reset_master VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xs4p reset_master_hold reset_clock_b reset_master AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p

* reset slave, transparent while CLK is high
xs5n reset_master_b CLK reset_slave VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xs5p reset_master_b reset_clock_b reset_slave AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p
xs6 reset_slave RSTI AVDD VSS clock_generator_inv wn=1.5u wp=4u $ 0.07 pF, under 1 ns after the CLK rise
xs7 RSTI reset_slave_hold AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xs8n reset_slave_hold reset_clock_b reset_slave VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xs8p reset_slave_hold CLK reset_slave AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p
xs9 RSTI RSTIB AVDD VSS clock_generator_inv wn=1.5u wp=4u $ 0.06 pF

* early latch, transparent while P1 is high
xe1n RSTI P1 reset_early VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xe1p RSTI P1B reset_early AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p
xe2 reset_early reset_early_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xe3 reset_early_b reset_early_hold AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xe4n reset_early_hold P1B reset_early VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xe4p reset_early_hold P1 reset_early AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p

* late master, transparent while P2 is high
xm1n reset_early_b P2 late_master VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xm1p reset_early_b P2B late_master AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p
xm2 late_master late_master_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xm3 late_master_b late_master_hold AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xm4n late_master_hold P2B late_master VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xm4p late_master_hold P2 late_master AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p

* late slave, transparent while P2 is low
xl1n late_master_b P2B reset_late VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xl1p late_master_b P2 reset_late AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p
xl2 reset_late reset_late_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xl3 reset_late_b reset_late_hold AVDD VSS clock_generator_inv wn=1u wp=2.5u $ small logic gate
xl4n reset_late_hold P2 reset_late VSS sg13_hv_nmos w=1u l=0.45u $ as xs1n
xl4p reset_late_hold P2B reset_late AVDD sg13_hv_pmos w=2u l=0.4u $ as xs1p

* RSTL
xr1 reset_early reset_late reset_any_b reset_stack AVDD VSS clock_generator_nor2 wn=1u wp=2.5u $ small logic gate
xr2 reset_any_b RSTL AVDD VSS clock_generator_inv wn=1u wp=2.5u $ 30 fF of comparator gates, within 1 ns

* GATES
.subckt clock_generator_inv a y vdd vss wn=1u wp=2.5u
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u $ minimum length, width per instance
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u $ minimum length, width per instance
.ends clock_generator_inv

* Input a drives the PMOS at AVDD, input b the PMOS at the output. The node between the two PMOS is a
* port, so that it keeps its name in the extraction. xns holds it at VSS while input a is high: left
* floating there, an edge on a or b lifted it 0.3 V above AVDD at ff_cold.
.subckt clock_generator_nor2 a b y stack vdd vss wn=1u wp=5u
xpa stack a vdd vdd sg13_hv_pmos w={wp} l=0.4u $ minimum length, width per instance
xpb y b stack vdd sg13_hv_pmos w={wp} l=0.4u $ minimum length, width per instance
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u $ minimum length, width per instance
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u $ minimum length, width per instance
xns stack a vss vss sg13_hv_nmos w=1u l=0.45u $ loaded by the stack node alone
.ends clock_generator_nor2

.ends clock_generator
