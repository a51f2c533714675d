.subckt output_inverter DVDD VSS A Y

* The PMOS source and well sit at DVDD while A swings to AVDD. A high holds the PMOS off
* with a negative VSG, and A low gives it only VSG = DVDD, which sets its width.
Xpull_up Y A DVDD DVDD sg13_hv_pmos w=4u l=0.4u $ VSG is only 1.08 V at ss_cold, edges under 1 ns into 20 fF
Xpull_down Y A VSS VSS sg13_hv_nmos w=1u l=0.45u $ gate driven to AVDD, so a small device is enough

.ends output_inverter
