* pumpslice: one slice of the bootstrapped-gate charge pump, 3x or 2x by gear
.subckt pumpslice vdd vss ven vout p1b p2b b1 b2 n1 n2 s2 s2b s4 s4b
* flying caps: 4 x 2 pF matched units each (cap_cmim 36.5 um square), so that two slices carry
* 65 uA in 2x at the supply threshold at ss. C1 and C2 stay equal, which keeps the 3x node levels.
XC1a n1 b1 cap_cmim w=36.5u l=36.5u
XC1b n1 b1 cap_cmim w=36.5u l=36.5u
XC1c n1 b1 cap_cmim w=36.5u l=36.5u
XC1d n1 b1 cap_cmim w=36.5u l=36.5u
XC2a n2 b2 cap_cmim w=36.5u l=36.5u
XC2b n2 b2 cap_cmim w=36.5u l=36.5u
XC2c n2 b2 cap_cmim w=36.5u l=36.5u
XC2d n2 b2 cap_cmim w=36.5u l=36.5u

* 2vdd clocks: ck1h at 2vdd while p1 is low, ck2h while p2 is low; vhh at 2vdd
Xbx vdd vss p1b p2b ck1h ck2h vhh boost2x

* S6 gates of M2 and M4: 0 while the switch conducts, vhh otherwise
* A held-off switch keeps S3 on and S6 off. A 0/vdd gate would let n1 at 2vdd pull B up
* through S6 against S3.
Xl2 vhh vss s2 s2b h2 lvlshift
Xl4 vhh vss s4 s4b h4 lvlshift

* M1: d stays at vdd, so A stays under 2vdd and L = 0.45 um serves; S6 gated by p2b
Xm1 vdd n1 ven vss p2b ck2h p2b bootsw wm=20u lm=0.45u nm=4 cbw=20u
* M2: A reaches 3vdd and A - n2 can pass 2.5 V as b2 falls, so L = 0.6 um; held off in 2x
* long S6 against held-off leakage at ff_hot (hold2 79 nA at 4/0.5 um, 25 nA at 3/0.8 um).
* Its gate is charged from vhh every 3x clock and a lower vhh raises M4's held-off leakage, so
* it is kept narrow.
Xm2 n1 n2 ven vss s2 ck1h h2 bootsw wm=30u lm=0.6u nm=6 cbw=25.8u ws6=3u ls6=0.8u
* M3: C_B of M2, M3 and M4 is one 1 pF unit
Xm3 n2 vout ven vss p2b ck2h ck2h bootsw wm=30u lm=0.6u nm=6 cbw=25.8u
* M4: the doubler's output switch, delivering in the idle phase in 2x; held off in 3x
* long S6 against held-off leakage at ff_hot (hold4 63 nA at 4/0.5 um, 29 nA at 4/0.75 um);
* longer slows the 2x delivery left at ckc (m4_ckc_v)
Xm4 n1 vout ven vss s4 ck1h h4 bootsw wm=30u lm=0.6u nm=6 cbw=25.8u ws6=4u ls6=0.75u
.ends pumpslice
