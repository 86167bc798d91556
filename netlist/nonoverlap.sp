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
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
xnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nov_nand3

.subckt nov_nor3 a b c y vdd vss wn=0.5u wp=3u
xpa n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb n2 b n1 vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c n2 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nov_nor3

* A stack node whose lower device turns off while the devices above it are off is kicked below
* vss by that gate's edge. The inputs are ordered, and the window gate sized, so that this
* happens only on a narrow lower device under a wide upper one.

.subckt nov_slice vdd vss clkw shot pdb p1 p1b p2 p2b
* window gate: w = clkw AND shot
* narrow lower device: shot falls while clkw is low
xw1 clkw shot wb vdd vss nov_nand2 wna=2u wnb=0.3u
xw2 wb w vdd vss nov_inv wn=0.5u wp=1u

* nand pair: x1 = NOT p1, x2 = NOT p2
* pdb on top (static, stiffly driven), the window input at the bottom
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
.ends nov_slice

.subckt nonoverlap vdd vss clk pd shot_a shot_b ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b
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
* ckc rises after p2 has fallen and falls with clkp. The controller's shots change 3 ns after
* ckc falls, so a late fall would bring them past the window's opening.
xrk clkp rk vss rppd w=0.5u l=65u
xckc rk vss cap_cmim w=4u l=4u
xk1 rk k1 vdd vss nov_inv wn=0.3u wp=0.6u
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
xsa vdd vss clkw shot_a pdb a_p1 a_p1b a_p2 a_p2b nov_slice
xsb vdd vss clkw shot_b pdb b_p1 b_p1b b_p2 b_p2b nov_slice
.ends nonoverlap
