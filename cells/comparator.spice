.subckt comparator AVDD VSS INP INN CLK RSTL D DB

* STRONGARM LATCH
Xtail tail CLK VSS VSS sg13_hv_nmos w=4u l=0.45u $ as wide as the pair, small drop at a 1.0 V input common mode
Xinputp drainp INP tail VSS sg13_hv_nmos w=4u l=0.5u $ about 11 fF of input capacitance once decided
Xinputn drainn INN tail VSS sg13_hv_nmos w=4u l=0.5u $ matches Xinputp
Xlatchnp outn outp drainp VSS sg13_hv_nmos w=2u l=0.45u $ regeneration, half the input width
Xlatchnn outp outn drainn VSS sg13_hv_nmos w=2u l=0.45u $ matches Xlatchnp
Xlatchpp outn outp AVDD AVDD sg13_hv_pmos w=2u l=0.4u $ regeneration and full-swing restore
Xlatchpn outp outn AVDD AVDD sg13_hv_pmos w=2u l=0.4u $ matches Xlatchpp

* PRECHARGE
Xresetop outp CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ resets in a few ns of the low phase
Xreseton outn CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ matches Xresetop
Xresetdp drainp CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ matches Xresetop
Xresetdn drainn CLK AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ matches Xresetop

* SET AND CLEAR
* These NOR2s have a strong pull-down and a weak, long pull-up so that set and clear stay
* at VSS while outn and outp droop together at the start of a decision. A gate switching
* inside that droop loads the StrongARM outputs through its Miller capacitance according
* to the SR latch state, which showed up as about 50 uV of hysteresis.
Xsetn1 set outn VSS VSS sg13_hv_nmos w=1u l=0.45u $ strong pull-down, low switching point
Xsetn2 set RSTL VSS VSS sg13_hv_nmos w=1u l=0.45u $ strong pull-down, low switching point
Xsetp1 setmid RSTL AVDD AVDD sg13_hv_pmos w=0.5u l=0.8u $ weak series pull-up, low switching point
Xsetp2 set outn setmid AVDD sg13_hv_pmos w=0.5u l=0.8u $ weak series pull-up, low switching point
Xclearn1 clear outp VSS VSS sg13_hv_nmos w=1u l=0.45u $ matches Xsetn1
Xclearn2 clear RSTL VSS VSS sg13_hv_nmos w=1u l=0.45u $ matches Xsetn2
Xclearp1 clearmid RSTL AVDD AVDD sg13_hv_pmos w=0.5u l=0.8u $ matches Xsetp1
Xclearp2 clear outp clearmid AVDD sg13_hv_pmos w=0.5u l=0.8u $ matches Xsetp2

* SR LATCH
* RSTL blocks set and clear and also pulls q low in the NOR3, which makes reset dominant
* over the StrongARM and holds D low until the first decision after RSTL falls.
Xqn1 q clear VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small logic device
Xqn2 q qb VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small logic device
Xqn3 q RSTL VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small logic device
Xqp1 qmid1 RSTL AVDD AVDD sg13_hv_pmos w=1.5u l=0.4u $ widened for three in series
Xqp2 qmid2 qb qmid1 AVDD sg13_hv_pmos w=1.5u l=0.4u $ widened for three in series
Xqp3 q clear qmid2 AVDD sg13_hv_pmos w=1.5u l=0.4u $ widened for three in series
Xqbn1 qb set VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small logic device
Xqbn2 qb q VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small logic device
Xqbp1 qbmid q AVDD AVDD sg13_hv_pmos w=1u l=0.4u $ widened for two in series
Xqbp2 qb set qbmid AVDD sg13_hv_pmos w=1u l=0.4u $ widened for two in series

* OUTPUT DRIVERS
XdriveDn D qb VSS VSS sg13_hv_nmos w=2u l=0.45u $ edges under 1 ns into 0.1 pF
XdriveDp D qb AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ edges under 1 ns into 0.1 pF
XdriveDBn DB q VSS VSS sg13_hv_nmos w=2u l=0.45u $ edges under 1 ns into 0.1 pF
XdriveDBp DB q AVDD AVDD sg13_hv_pmos w=4u l=0.4u $ edges under 1 ns into 0.1 pF

.ends comparator
