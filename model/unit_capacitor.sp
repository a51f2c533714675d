Capacitance of one cap_cmim unit of the integrators at the corner
VDRIVE plate 0 DC 0 AC 1
XC plate 0 cap_cmim w=12.9u l=12.9u $ the unit of every integrator capacitor

.control
set wr_singlescale
set wr_vecnames
ac lin 3 0.5meg 2meg
let capacitance = real(mag(i(vdrive))/(2*pi*frequency))
wrdata unit_capacitor.txt capacitance
.endc
