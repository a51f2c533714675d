.subckt clock_generator AVDD VSS CLK RST TEST P1 P1B P1E P1EB P2 P2B P2E P2EB P1I P1IB P1T P1TB RSTI RSTIB RSTL

* CLOCK INPUT
xc0 CLK clock_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ drives one set gate

* PHASE 1
* The set gate is an inverter whose PMOS source is the P2B pin, and gap1 cannot rise before P2 has fallen.
* Each delay resistor sits in a PMOS branch only, which delays one edge and leaves the other one fast.
xa1p set1 clock_b P2B AVDD sg13_hv_pmos w=8u l=0.4u $ wide, so xa1r and not the PMOS sets the gap at ss_hot
xa1r set1 gap1 VSS rppd w=0.5u l=36u b=0 $ 18 kOhm, sets the non-overlap gap, 3 ns at ff_cold with the complement skew
xa1n gap1 clock_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ ends the phase within 1 ns
xa1c gap1 VSS cap_cmim w=12.9u l=12.9u $ one unit, sets the non-overlap gap
xa2 gap1 early1_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ trips with xa5 on the slow gap1 ramp
xa3 early1_b P1E AVDD VSS clock_generator_inv wn=2u wp=5u $ 0.3 pF, edges under 2 ns
xa4 P1E P1EB AVDD VSS clock_generator_inv wn=3u wp=7.5u $ 0.3 pF, one gate delay behind P1E
xa5p lead1_top gap1 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ feeds the lead resistor and xa5b
xa5r lead1_top lead1 VSS rppd w=0.5u l=27.5u b=0 $ 14 kOhm, sets the P1E lead
xa5n lead1 gap1 VSS VSS sg13_hv_nmos w=4u l=0.45u $ starts P1 together with P1E
xa5c lead1 VSS cap_cmim w=12.9u l=12.9u $ one unit, sets the P1E lead
* Once P1 starts to fall, xa5b shorts the lead resistor and P1 finishes its fall in about 2 ns instead of following the RC ramp.
xa5b lead1 P1 lead1_top AVDD sg13_hv_pmos w=4u l=0.4u $ as strong as xa5p
xa6 lead1 P1 AVDD VSS clock_generator_inv wn=12u wp=10u $ 0.6 pF, low threshold for a fast fall
xa7 P1 P1B AVDD VSS clock_generator_inv wn=9u wp=22u $ 0.6 pF, a fast P1B rise keeps P2 wide at ss_hot

* TEST GATING
* The PMOS sources of the P1I and P1T inverters are static TEST rails, and a disabled output is held low with both ends of its PMOS at VSS.
xa8p P1I lead1 test_b AVDD sg13_hv_pmos w=3u l=0.4u $ 0.15 pF through the rail inverter
xa8n P1I lead1 VSS VSS sg13_hv_nmos w=3u l=0.45u $ same threshold as xa6
xa9 P1I P1IB AVDD VSS clock_generator_inv wn=1.5u wp=4u $ 0.15 pF, one gate delay behind P1I
xa10p P1T lead1 test AVDD sg13_hv_pmos w=3u l=0.4u $ 0.15 pF through the rail inverter
xa10n P1T lead1 VSS VSS sg13_hv_nmos w=3u l=0.45u $ same threshold as xa6
xa11 P1T P1TB AVDD VSS clock_generator_inv wn=1.5u wp=4u $ 0.15 pF, one gate delay behind P1T
xt0 TEST test_b AVDD VSS clock_generator_inv wn=3u wp=8u $ supplies P1I
xt1 test_b VSS cap_cmim w=12.9u l=12.9u $ 252 fF, holds the rail during P1I edges
xt2 test_b test AVDD VSS clock_generator_inv wn=3u wp=8u $ supplies P1T
xt3 test VSS cap_cmim w=12.9u l=12.9u $ 252 fF, holds the rail during P1T edges

* PHASE 2
xb1p set2 CLK P1B AVDD sg13_hv_pmos w=8u l=0.4u $ wide, so xb1r and not the PMOS sets the gap at ss_hot
xb1r set2 gap2 VSS rppd w=0.5u l=36u b=0 $ 18 kOhm, sets the non-overlap gap
xb1n gap2 CLK VSS VSS sg13_hv_nmos w=1u l=0.45u $ ends the phase within 1 ns
xb1c gap2 VSS cap_cmim w=12.9u l=12.9u $ one unit, sets the non-overlap gap
xb2 gap2 early2_b AVDD VSS clock_generator_inv wn=1u wp=2.5u $ trips with xb5 on the slow gap2 ramp
xb3 early2_b P2E AVDD VSS clock_generator_inv wn=2u wp=5u $ 0.3 pF, edges under 2 ns
xb4 P2E P2EB AVDD VSS clock_generator_inv wn=3u wp=7.5u $ 0.3 pF, one gate delay behind P2E
xb5p lead2_top gap2 AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ feeds the lead resistor and xb5b
* The lead resistor is longer than in phase 1 because lead2 carries no TEST gating load.
xb5r lead2_top lead2 VSS rppd w=0.5u l=29u b=0 $ 15 kOhm, sets the P2E lead
xb5n lead2 gap2 VSS VSS sg13_hv_nmos w=4u l=0.45u $ starts P2 together with P2E
xb5c lead2 VSS cap_cmim w=12.9u l=12.9u $ one unit, sets the P2E lead
xb5b lead2 P2 lead2_top AVDD sg13_hv_pmos w=4u l=0.4u $ as strong as xb5p
xb6 lead2 P2 AVDD VSS clock_generator_inv wn=12u wp=10u $ 0.6 pF, low threshold for a fast fall
xb7 P2 P2B AVDD VSS clock_generator_inv wn=9u wp=22u $ 0.6 pF, a fast P2B rise keeps P1 wide at ss_hot

* RESET SYNCHRONIZER
* Both latches are written only while CLK and P2 are both high, from the CLK rise until P2 falls.
xr1a RST CLK reset_between VSS sg13_hv_nmos w=2u l=0.45u $ passes RST in the window
xr1b reset_between P2 reset_sample VSS sg13_hv_nmos w=2u l=0.45u $ passes RST in the window
xr1 reset_sample RSTIB AVDD VSS clock_generator_inv wn=3u wp=3u $ 0.2 pF, low threshold for the NMOS-passed high
xr1p reset_sample RSTIB AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ keeper, restores the NMOS-passed high
xr1n reset_sample RSTIB VSS VSS sg13_hv_nmos w=0.35u l=3u $ keeper, weak enough for the pass devices
xr2 RSTIB RSTI AVDD VSS clock_generator_inv wn=1.5u wp=4u $ 0.2 pF
* RSTIB reaches the second latch through a 46 ns RC. That latch still sees the previous cycle while RSTI changes inside the window.
xr3r RSTIB rstib_delayed VSS rppd w=0.5u l=180u b=0 $ 92 kOhm, hold delay
xr3c rstib_delayed VSS cap_cmim w=12.9u l=12.9u $ two units, hold delay
xr3d rstib_delayed VSS cap_cmim w=12.9u l=12.9u $ two units, hold delay
xr3a rstib_delayed CLK late_between VSS sg13_hv_nmos w=1u l=0.45u $ passes RSTIB in the window
xr3b late_between P2 late_sample VSS sg13_hv_nmos w=1u l=0.45u $ passes RSTIB in the window
xr3k late_sample RSTL AVDD AVDD sg13_hv_pmos w=0.35u l=3u $ keeper, weak enough for the pass devices
xr3m late_sample RSTL VSS VSS sg13_hv_nmos w=0.35u l=3u $ keeper, holds the low level through the cycle after RST is released
xr3s late_sample reset_sample VSS VSS sg13_hv_nmos w=1u l=0.45u $ sets RSTL as soon as RST is sampled high, beats the pass devices
xr3 late_sample RSTL AVDD VSS clock_generator_inv wn=0.5u wp=1.2u $ 20 fF

* GATES
.subckt clock_generator_inv a y vdd vss wn=1u wp=2.5u
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u $ minimum length, width per instance
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u $ minimum length, width per instance
.ends clock_generator_inv

.ends clock_generator
