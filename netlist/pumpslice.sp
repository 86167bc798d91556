* pumpslice: one slice of the two-stage bootstrapped-gate charge pump
*
*   vdd -M1- n1 -M2- n2 -M3- vout,  C1 on n1 (bottom b1),  C2 on n2 (bottom b2)
* p1 (phase B, idle and transfer): b1 high, n1 at about 2 vdd, M2 moves charge into n2.
* p2 (phase A, the shot):          b1 low, M1 refills n1 from vdd; b2 high lifts n2 by vdd
*                                  and M3 delivers into vout.
* p1 and p2 never overlap (nonoverlap gives 1-2 ns dead time); the slice idles in p1.
* b1, b2 are driven by capdrv from NOT p2 and p2 (outside the core).
* Ports: vdd vss ven vout  p1b p2b (0/vdd complements of the phases)  b1 b2 (cap bottoms)
.subckt pumpslice vdd vss ven vout p1b p2b b1 b2
* Flying caps: 4 x 1 pF matched units each (cap_cmim 25.8 um square, 1.5 fF/um^2): two slices
* carry 50 uA at ss_cold with margin after switch losses (budget: about 4 pF each).
XC1a n1 b1 cap_cmim w=25.8u l=25.8u
XC1b n1 b1 cap_cmim w=25.8u l=25.8u
XC1c n1 b1 cap_cmim w=25.8u l=25.8u
XC1d n1 b1 cap_cmim w=25.8u l=25.8u
XC2a n2 b2 cap_cmim w=25.8u l=25.8u
XC2b n2 b2 cap_cmim w=25.8u l=25.8u
XC2c n2 b2 cap_cmim w=25.8u l=25.8u
XC2d n2 b2 cap_cmim w=25.8u l=25.8u
* 2vdd clocks: ck1h = 2vdd while p1 is low (M2 refreshing), ck2h = 2vdd while p2 is low.
Xbx vdd vss p1b p2b ck1h ck2h boost2x
* M1: vdd -> n1 while p2. d stays at vdd, so A <= 2 vdd and L = 0.45 um serves;
* S6 gated by p2b (0/vdd) since d = vdd.
Xm1 vdd n1 ven vss p2b ck2h p2b bootsw wm=20u lm=0.45u nm=4 cbw=20u
* M2: n1 -> n2 while p1. A reaches 3 vdd; A - n2 can pass 2.5 V as b2 falls: L = 0.6 um.
Xm2 n1 n2 ven vss p1b ck1h p1b bootsw wm=30u lm=0.6u nm=6 cbw=26u
* M3: n2 -> vout while p2 (the shot).
Xm3 n2 vout ven vss p2b ck2h ck2h bootsw wm=30u lm=0.6u nm=6 cbw=26u
.ends pumpslice
