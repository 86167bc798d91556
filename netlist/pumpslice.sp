* pumpslice: one slice of the two-stage bootstrapped-gate charge pump
.subckt pumpslice vdd vss ven vout p1b p2b b1 b2 n1 n2
* flying caps: 4 x 1 pF matched units each (cap_cmim 25.8 um square), so that two slices carry
* 50 uA at ss_cold with margin after switch losses
XC1a n1 b1 cap_cmim w=25.8u l=25.8u
XC1b n1 b1 cap_cmim w=25.8u l=25.8u
XC1c n1 b1 cap_cmim w=25.8u l=25.8u
XC1d n1 b1 cap_cmim w=25.8u l=25.8u
XC2a n2 b2 cap_cmim w=25.8u l=25.8u
XC2b n2 b2 cap_cmim w=25.8u l=25.8u
XC2c n2 b2 cap_cmim w=25.8u l=25.8u
XC2d n2 b2 cap_cmim w=25.8u l=25.8u

* 2vdd clocks: ck1h at 2vdd while p1 is low, ck2h while p2 is low
Xbx vdd vss p1b p2b ck1h ck2h boost2x

* M1: d stays at vdd, so A stays under 2vdd and L = 0.45 um serves; S6 gated by p2b
Xm1 vdd n1 ven vss p2b ck2h p2b bootsw wm=20u lm=0.45u nm=4 cbw=20u
* M2: A reaches 3vdd and A - n2 can pass 2.5 V as b2 falls, so L = 0.6 um
Xm2 n1 n2 ven vss p1b ck1h p1b bootsw wm=30u lm=0.6u nm=6 cbw=25.8u
* M3: C_B of M2 and M3 is one flying-cap unit
Xm3 n2 vout ven vss p2b ck2h ck2h bootsw wm=30u lm=0.6u nm=6 cbw=25.8u
.ends pumpslice
