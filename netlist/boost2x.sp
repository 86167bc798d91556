* boost2x: cross-coupled 2vdd clock generator (after Abo and Gray; San, Kobayashi et al., fig. 4)
.subckt boost2x vdd vss in inb ck2 ck2b ckmax
* buffers: the small first stage keeps the load on p1b and p2b at 1.5 um of gate. The second
* stage drives a bottom plate whose top is free, so it sees about Cout in series with Cp, and
* ck2 reaches mid-swing 0.30 ns after in at ss_cold
xa1 ia in  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xa2 ia in  vss vss sg13_lv_nmos w=0.5u l=0.13u
xa3 ba ia  vdd vdd sg13_lv_pmos w=3u   l=0.13u
xa4 ba ia  vss vss sg13_lv_nmos w=1.5u l=0.13u
xb1 ib inb vdd vdd sg13_lv_pmos w=1u   l=0.13u
xb2 ib inb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3 bb ib  vdd vdd sg13_lv_pmos w=3u   l=0.13u
xb4 bb ib  vss vss sg13_lv_nmos w=1.5u l=0.13u

* pump caps: four 16 um units each, the area of one 32 um square within the generator's 30 um
* side. k = Cp/(Cp + Cout) is about 0.95 with Cout about 85 fF
xca1 ck2  ba cap_cmim w=16u l=16u
xca2 ck2  ba cap_cmim w=16u l=16u
xca3 ck2  ba cap_cmim w=16u l=16u
xca4 ck2  ba cap_cmim w=16u l=16u
xcb1 ck2b bb cap_cmim w=16u l=16u
xcb2 ck2b bb cap_cmim w=16u l=16u
xcb3 ck2b bb cap_cmim w=16u l=16u
xcb4 ck2b bb cap_cmim w=16u l=16u

* charging pair: isolated p-well and tub on vdd, because a grounded bulk loses about 0.25 V to
* body effect and stalls the generator at ss. Both devices conduct in a dead time, when both
* outputs are at 2vdd, and W = 0.6 um bleeds least (193.0 % of vdd high at ff_hot with a 2 ns
* dead time, 191.7 % at 1.5 um). L = 0.6 um keeps a held 2vdd output's droop under 1 mV in 1 ms
xma vdd ck2b ck2  vdd sg13_hv_nmos w=0.6u l=0.6u
xmb vdd ck2  ck2b vdd sg13_hv_nmos w=0.6u l=0.6u

* 2vdd rail for held-off gates: ckmax follows the higher output through the pmos that the
* lower one turns on; both are off in a dead time, when the cap holds it
xmc ckmax ck2b ck2  ckmax sg13_hv_pmos w=1u l=0.5u
xmd ckmax ck2  ck2b ckmax sg13_hv_pmos w=1u l=0.5u
xcm ckmax vss cap_cmim w=12u l=12u
.ends boost2x
