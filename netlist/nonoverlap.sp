* nonoverlap: clock buffer, shot window, non-overlapping phases of both slices, power-down state
.subckt nov_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
xn y a vss vss sg13_lv_nmos w={wn} l={l}
.ends nov_inv

.subckt nov_nand2 a b y vdd vss wna=1u wnb=1u wp=1u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a n1 vss sg13_lv_nmos w={wna} l=0.13u
xnb n1 b vss vss sg13_lv_nmos w={wnb} l=0.13u
.ends nov_nand2

.subckt nov_nand3 a b c y vdd vss wn=1.5u wp=1u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
* stack from y: b (dead-time input), c (window), a (pdb) at vss
* A gate that rises over a floating stack node fills its channel from that node and lifts it:
* with pdb on top, n1 rose 0.44 V past vdd as pd fell at ff and -20 C. At the bottom its channel
* fills from vss. The window falls before the dead-time input, so it sits below it.
xnb y b n1 vss sg13_lv_nmos w={wn} l=0.13u
xnc n1 c n2 vss sg13_lv_nmos w={wn} l=0.13u
xna n2 a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nov_nand3

.subckt nov_nor2 a b y vdd vss wna=0.5u wn=0.5u wp=2u
xpa n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b n1 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wna} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nov_nor2

.subckt nov_nor3 a b c y vdd vss wn=0.5u wp=3u
xpa n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb n2 b n1 vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c n2 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nov_nor3

* y = NOT (a AND b), with ab = NOT a
* The pull-down passes ab while b is high instead of stacking a over b, so no node floats when
* b falls after a has fallen.
.subckt nov_nand2_pass a ab b y vdd vss wn=1u wp=1u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y b ab vss sg13_lv_nmos w={wn} l=0.13u
.ends nov_nand2_pass

* y = NOT (a OR b), with bb = NOT b
* The pull-up passes bb while a is low, so no node floats when a rises after b has risen.
.subckt nov_nor2_pass a b bb y vdd vss wn=0.5u wp=1u
xp y a bb vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nov_nor2_pass

* A stack node whose lower device turns off while the devices above it are off is kicked below
* vss by that gate's edge. The inputs are ordered, and the window gate sized, so that this
* happens only on a narrow lower device under a wide upper one. Most gear gates switch at a gear
* change with their other input already off, and a kick of 0.13 V is all the 1.32 V supply
* allows, so those gates take the other input's complement through a single pass device.

.subckt nov_slice vdd vss clkw shot pdb gear p1 p1b p2 p2b q2 s2 s2b s4 s4b
* window gate: w = clkw AND shot
* narrow lower device: shot falls while clkw is low
xw1 clkw shot wb vdd vss nov_nand2 wna=2u wnb=0.3u
xw2 wb w vdd vss nov_inv wn=0.5u wp=1u

* nand pair: x1 = NOT p1, x2 = NOT p2
* pdb at the bottom of each nand3 stack, the window above it, the dead-time input at the top
xn1 pdb f2 wb x1 vdd vss nov_nand3
xn2 pdb f1 w x2 vdd vss nov_nand3

* output buffers
* p1b and p2b carry about 100 fF into the core and a boost2x, p2 and p2b a capdrv each
xb11 x1 y1 vdd vss nov_inv wn=0.5u wp=1u
xb12 y1 p1b vdd vss nov_inv wn=1.5u wp=3u
xb13 p1b p1 vdd vss nov_inv wn=1.5u wp=3u
xb21 x2 y2 vdd vss nov_inv wn=0.5u wp=1u
xb22 y2 p2b vdd vss nov_inv wn=1.5u wp=3u
xb23 p2b p2 vdd vss nov_inv wn=1.5u wp=3u

* dead-time delays: f = NOT p, delayed
* rppd into cap_cmim, then one squaring inverter. The corners move rppd and the mim in opposite
* directions, so the rc part of the dead time is the same at every corner. Long-channel
* inverters are not used here: their gate-drain charge kicked the next node 0.3-0.46 V past
* the rails at each phase edge.
* dead time 1.15 ns at ff_hot to 1.88 ns at ss_cold with 100 fF on each phase complement
xr1 p1 r1 vss rppd w=0.5u l=70u
xc1 r1 vss cap_cmim w=4u l=4u
xd13 r1 f1 vdd vss nov_inv wn=0.75u wp=1.5u
xr2 p2 r2 vss rppd w=0.5u l=70u
xc2 r2 vss cap_cmim w=4u l=4u
xd23 r2 f2 vdd vss nov_inv wn=0.75u wp=1.5u

* gear park: park = gear AND (park OR p2)
* M2 is held off from the idle after the slice's first shot in 2x. C2's bottom rises with the
* gear itself, in the idle while M2 still joins n1 and n2, so both rise by vdd/2 and that first
* shot delivers only what n2 holds above vout. Raised in the shot instead, it lifted n2 by vdd and
* the first shot was a whole 3x shot. Both clear at once with the gear, which lowers C2's bottom
* in the idle phase before M2 closes.
xgi gear gb vdd vss nov_inv
xpk1 park p2 p2b y vdd vss nov_nor2_pass
* narrow gb device: a 0.1 ns clear of park pulled y 0.2 V below vss at ss and -20 C
xpk2 gb y park vdd vss nov_nor2 wna=0.25u
xpk3 park parkb vdd vss nov_inv

* M4's park: park4 = gear AND (park4 OR (p2 AND parked))
* M4 opens only from the slice's second shot in 2x. In the idle after the first one n1 is at 2vdd,
* and M4 delivering it there, on top of the first shot's charge, put 74 mV over the band at 1.32 V.
* parked is park held through each shot: a latch transparent in the idle, and while gear is low.
* narrow lower devices: gear, ke and parkedb switch under an upper device that is off, and at
* 1 um the stack node was kicked to 1.55 V across the upper device at ss_cold
xpd0 p1b gear ke vdd vss nov_nand2 wnb=0.3u
xpd1 park parkb ke ks vdd vss nov_nand2_pass
* kr stays a stacked gate. Passed from park it fell with park, parkedb then rose together with
* ks, and that edge of ks lifted parked 0.15 V over vdd at ss_cold.
xpd2 parkb ke kr vdd vss nov_nand2 wnb=0.3u
xpd3 ks parkedb parked vdd vss nov_nand2 wnb=0.3u
* kr falls before parked at every clear, so it sits at the bottom of the stack. The parked device
* is narrow because parkedb's edge, coupled through it, lifted parked 0.17 V over vdd at ff.
xpd4 parked kr parkedb vdd vss nov_nand2 wna=0.15u wnb=1u
xpe1 p2 p2b parked tn vdd vss nov_nand2_pass
xpe2 tn t4 vdd vss nov_inv
xpe3 park4 t4 tn y4 vdd vss nov_nor2_pass
* narrow gb device, as in xpk2
xpe4 gb y4 park4 vdd vss nov_nor2 wna=0.25u

* C2's bottom: q2 = p2 OR gear, into its capdrv (3 um of gate)
xq1 gear p2 yq vdd vss nov_nor2
xq2 yq q2 vdd vss nov_inv wn=1u wp=2u

* S3 of M2 and M4: high in a shot, and held high while the switch is held off
xs2 p1 p1b parkb s2 vdd vss nov_nand2_pass
xs4 p1 p1b park4 s4 vdd vss nov_nand2_pass
xs2b s2 s2b vdd vss nov_inv
xs4b s4 s4b vdd vss nov_inv
.ends nov_slice

.subckt nonoverlap vdd vss clk pd shot_a shot_b ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b
+ gear a_q2 a_s2 a_s2b a_s4 a_s4b b_q2 b_s2 b_s2b b_s4 b_s4b
* clock input, stopped in pd
* narrow lower device: pdb falls at power-up while clk is low
xc1 clk pdb clkn vdd vss nov_nand2 wna=1u wnb=0.3u wp=1u
xc2 clkn clkp vdd vss nov_inv wn=1u wp=2u

* window delay: clkd = clkp delayed
* p1 falls 4.46 ns after clk at ff_hot, 4.36 ns at ff and -20 C
xrw clkp rw vss rppd w=0.5u l=195u
xcwc rw vss cap_cmim w=5u l=5u
* small: its input ramps slowly
xl3 rw l3 vdd vss nov_inv wn=0.15u wp=0.3u
xl4 l3 clkd vdd vss nov_inv wn=0.5u wp=1u

* comparator and controller clock: ckc = clkp AND clkp delayed
* ckc falls with clkp, and rises once the idle phase's delivery has landed: M4 delivers in 2x as
* p1 returns after the rising edge, 3 R_on C (about 10 ns) at ss. The controller's shots change
* 3 ns after ckc falls, so a late fall would bring them past the window's opening.
xrk clkp rk vss rppd w=0.5u l=195u
xckc rk vss cap_cmim w=11u l=11u
* small: its input ramps slowly
xk1 rk k1 vdd vss nov_inv wn=0.15u wp=0.3u
xk2 k1 k2 vdd vss nov_inv wn=0.5u wp=1u
xk3 k2 clkp kb vdd vss nov_nand2 wna=1u wnb=1u wp=1u
xk4 kb ckc vdd vss nov_inv wn=1u wp=2u

* power-down: pdb for the logic, ven = NOT pd
* pdb's wide pmos holds it at vdd against the nand outputs' edges coupled into their top gates
xp1 pd pdb vdd vss nov_inv wn=0.5u wp=6u
xp2 pdb pdx vdd vss nov_inv wn=2u wp=4u
* into 2 pF: 1.2 ns edges at ss_cold
xp3 pdx ven vdd vss nov_inv wn=8u wp=80u

* window clock: clkw = NOT clkp AND NOT clkd AND NOT pd
xcw clkp clkd pd clkw vdd vss nov_nor3
xsa vdd vss clkw shot_a pdb gear a_p1 a_p1b a_p2 a_p2b a_q2 a_s2 a_s2b a_s4 a_s4b nov_slice
xsb vdd vss clkw shot_b pdb gear b_p1 b_p1b b_p2 b_p2b b_q2 b_s2 b_s2b b_s4 b_s4b nov_slice
.ends nonoverlap
