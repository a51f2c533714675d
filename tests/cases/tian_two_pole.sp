Ideal two-pole amplifier in a capacitive loop, broken by Tian's method and directly at the gate
.param gm1=1m r1=1k c1=1p gm2=0.6m ro=100meg

* BROKEN AT THE OUTPUT
Cin1 g1 0 0.6p
G1a 0 m1 g1 0 {gm1}
R1a m1 0 {r1}
C1a m1 0 {c1}
G2a a1 0 m1 0 {gm2}
Roa a1 0 {ro}
VD1 x1 a1 0
VI1 y1 x1 0 AC 1
II1 0 x1 0 AC 0
VR1 y1 n1 0
CL1 n1 0 0.8p
Ci1 n1 g1 4p
Lf1 n1 g1 1e12

* BROKEN AT THE GATE
* A copy of the gate capacitance loads the network, so this break is exact.
Cin2 g2 0 0.6p
VT g2 0 AC 1
G1b 0 m2 g2 0 {gm1}
R1b m2 0 {r1}
C1b m2 0 {c1}
G2b a2 0 m2 0 {gm2}
Rob a2 0 {ro}
CL2 a2 0 0.8p
Ci2 a2 r2 4p
Cr2 r2 0 0.6p

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
let direct = -v(r2)/v(g2)
wrdata direct.txt direct
wrdata voltage.txt v(x1) v(y1)
alter vi1 acmag=0
alter ii1 acmag=1
ac dec 50 1k 10g
wrdata current.txt i(vd1) i(vr1)
.endc
.end
