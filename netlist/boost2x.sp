* boost2x: cross-coupled 2Vdd clock generator (after Abo and Gray; San and Kobayashi, fig. 4)
*
* in, inb: a slice's p1b and p2b (0/vdd), complementary except in the dead times, when both
* are high. ck2 = vdd while in is low and 2vdd while in is high; ck2b likewise from inb.
* Each input drives the bottom plate (cap_cmim MINUS, the plate with the substrate parasitic)
* of a pump cap through a two-inverter buffer; the top plate (PLUS) is the output. A
* cross-coupled pair of sg13_hv_nmos joins vdd to each output with its gate on the other
* output, so an output is clamped to vdd while the other one is boosted.
*
* Levels: high = vdd + k vdd - bleed, k = Cp / (Cp + Cout), Cout about 85 fF (60 fF load,
* device junctions and the opposite gate). In a dead time both outputs are at 2vdd, so both
* charging devices conduct (gate 2vdd, a terminal at vdd) and bleed their outputs toward vdd
* for 1-2 ns; the same devices refill the low output over the next phase. Bleed falls with
* device width and Cp, refill with width. W = 0.6 um: at ff_hot, clocked every cycle, a 2 ns
* dead time instead of 1 ns lowers the high level from 193.9 % to 193.0 % of vdd and the low
* level from 99.1 % to 98.0 % (in the sizing scan, W = 1.5 um gave 191.7 % high at 2 ns).
* Cp = 32 um x 32 um (1.54 pF typ, 1.38 pF at cap bcs) gives k of about 0.95.
*
* Terminal pairs: the buffers and cap bottoms swing 0/vdd, the outputs vdd/2vdd; the largest
* pair is ck2 to ck2b (a charging device's gate to source), 1.73 V at ff_hot while starting
* from 0 V, about vdd + 0.05 V once running; cap top to bottom at most vdd.
.subckt boost2x vdd vss in inb ck2 ck2b
* buffers (sg13_lv, see only vdd): a small first stage keeps the load on p1b/p2b at 1.5 um of gate;
* the 3u/1.5u stage drives the bottom plate, whose top is free to move (the buffer sees about
* Cout in series with Cp): at ss_cold ck2 moves from 1.1 to 1.85 vdd in 0.22 ns and reaches
* mid-swing 0.30 ns after in (0.16 ns at ff_hot).
xa1 ia in  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xa2 ia in  vss vss sg13_lv_nmos w=0.5u l=0.13u
xa3 ba ia  vdd vdd sg13_lv_pmos w=3u   l=0.13u
xa4 ba ia  vss vss sg13_lv_nmos w=1.5u l=0.13u
xb1 ib inb vdd vdd sg13_lv_pmos w=1u   l=0.13u
xb2 ib inb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3 bb ib  vdd vdd sg13_lv_pmos w=3u   l=0.13u
xb4 bb ib  vss vss sg13_lv_nmos w=1.5u l=0.13u
* pump caps: top plate (PLUS) on the output, bottom plate (MINUS) on the buffer
xca ck2  ba cap_cmim w=32u l=32u
xcb ck2b bb cap_cmim w=32u l=32u
* charging pair: d = vdd, s = output, g = other output, bulk = vdd (HV-iNMOS: isolated p-well
* with its nBuLay tied to vdd; a grounded bulk loses about 0.25 V to body effect at ss,
* finding R4). L = 0.6 um for a low off current (about 1.4 pA at ff_hot at Vds = vdd, Vgs = 0),
* so a held 2vdd output (slice idle in p1) droops under 1 mV in 1 ms; gate to source stays
* under 1.8 V, below the 2.5 V that would call for L >= 0.6 um anyway.
xma vdd ck2b ck2  vdd sg13_hv_nmos w=0.6u l=0.6u
xmb vdd ck2  ck2b vdd sg13_hv_nmos w=0.6u l=0.6u
.ends boost2x
