* nonoverlap: clock buffer, shot window, non-overlapping phases of both slices, power-down state
*
* Ports: clk (20 MHz, 0/vdd), pd (1 = power-down), shot_a/shot_b (from the controller,
* registered on clk's falling edge, settled within 3 ns). Outputs per slice s in {a, b}:
* s_p1, s_p2 and their complements s_p1b, s_p2b (0/vdd); ven = NOT pd, the bootstrap-refresh
* supply (about 2 pF); ckc, clk delayed about 1 ns, for the comparator.
*
* A slice idles in p1. A shot is one p2 interval: its window opens when the delayed clock
* clkd falls (4 ns or more after clk falls, so shot_s has settled) and closes at clk's
* rising edge (clkp, undelayed):  w_s = shot_s AND NOT clkp AND NOT clkd AND NOT pd.
* The phases come from a NAND non-overlap pair, each NAND fed back from the other phase's
* final output through a delay line (two long-channel inverters and a squaring inverter):
*   p1 = NOT w_s AND f2 AND NOT pd,   f2 = NOT p2, delayed
*   p2 =     w_s AND f1 AND NOT pd,   f1 = NOT p1, delayed
* so p2 rises only after p1 has been low for the delay, and p1 rises only after p2 has
* been low for it: dead time = delay line + NAND3 + the three output inverters, the same on
* both transitions and on the complements. Long-channel inverters carry the delays because
* their speed varies less over the corners than minimum-length ones (a chain of them, ss_hot
* over ff_hot: about 1.5 against 2.2); the short stages in the loop are kept few and small.
* Dead time at 50 % of vdd, over every transition of both slices with the rail's loads
* (benches/nonoverlap.sp): 1.09-1.10 ns ff_hot, 1.24-1.26 tt, 1.59-1.62 ss_cold, 1.87-1.89
* ss_hot; eight mismatch samples moved it by under 0.04 ns. The delay lines' L (1.065 um)
* centres it between the limits: the spread over the corners (1.74x) leaves about 0.1 ns each side.
* Window delay (clk falling to p1 falling): 4.39 ns ff_hot, 4.62 tt, 5.40 ss_cold, 6.77 ss_hot;
* the window clock clkw itself rises 0.28 ns (ff_hot) to 0.63 ns (ss_hot) before p1 falls, so
* it too is past 4 ns (4.11 ns at ff_hot). p2 falls 0.48 ns (ff_hot), 0.66 ns (tt) to 1.03 ns
* (ss_hot) after clk rises; ckc rises 1.04 ns (ff_hot), 1.07 (tt) to 1.67 ns (ss_hot) after clk.
* In power-down pd forces p1 = p2 = 0 on both slices (every switch released) and ven = 0.
* Supply, tt: 3.7 uA while clocking with no shot (clock input, window delay, ckc into 20 fF);
* 0.20 pC a shot of one slice with its outputs unloaded (0.44 pC with 50 fF on each of the
* four). ff_hot: 5.6 uA, 0.25 pC. Static, no clock: 8 nA tt, 250 nA ff_hot.
*
* Helper cells carry the nov_ prefix so that they cannot clash with other blocks' cells.
.subckt nov_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
xn y a vss vss sg13_lv_nmos w={wn} l={l}
.ends nov_inv

.subckt nov_nand2 a b y vdd vss wn=1u wp=1u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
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

* one slice: window gate, NAND pair, output buffers, feedback delay lines
.subckt nov_slice vdd vss clkw shot pdb p1 p1b p2 p2b
* window: w = clkw AND shot
xw1 clkw shot wb vdd vss nov_nand2
xw2 wb w vdd vss nov_inv wn=0.5u wp=1u
* NAND pair: x1 = NOT p1, x2 = NOT p2
xn1 wb f2 pdb x1 vdd vss nov_nand3
xn2 w  f1 pdb x2 vdd vss nov_nand3
* output buffers: x -> y (p, weak) -> pb -> p; each output drives about 50 fF of hv gates; in
* the rail p2 and p2b also drive a capdrv each and p1b, p2b a boost2x input: 10-90 % edges
* 0.17 ns (tt) to 0.26 ns (ss_hot) with those loads. pb leads p by one inverter; the feedback is taken from p, the later one.
xb11 x1 y1 vdd vss nov_inv wn=0.5u wp=1u
xb12 y1 p1b vdd vss nov_inv wn=1.5u wp=3u
xb13 p1b p1 vdd vss nov_inv wn=1.5u wp=3u
xb21 x2 y2 vdd vss nov_inv wn=0.5u wp=1u
xb22 y2 p2b vdd vss nov_inv wn=1.5u wp=3u
xb23 p2b p2 vdd vss nov_inv wn=1.5u wp=3u
* feedback delay lines from the final outputs: f = NOT p, delayed (two long-channel inverters,
* then a squaring inverter so the NAND sees a fast edge)
xd11 p1 d11 vdd vss nov_inv wn=0.3u wp=0.6u l=1.065u
xd12 d11 d12 vdd vss nov_inv wn=0.3u wp=0.6u l=1.065u
xd13 d12 f1 vdd vss nov_inv wn=0.5u wp=1u
xd21 p2 d21 vdd vss nov_inv wn=0.3u wp=0.6u l=1.065u
xd22 d21 d22 vdd vss nov_inv wn=0.3u wp=0.6u l=1.065u
xd23 d22 f2 vdd vss nov_inv wn=0.5u wp=1u
.ends nov_slice

.subckt nonoverlap vdd vss clk pd shot_a shot_b ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b
* clock input buffer, gated by pd: clkp = clk AND NOT pd, so in power-down the clock stops
* here (window delay, ckc and the comparator hold still; only leakage is drawn)
xc1 clk pdb clkn vdd vss nov_nand2 wn=0.5u wp=1u
xc2 clkn clkp vdd vss nov_inv wn=1u wp=2u
* window delay: clkd = clk delayed (three long-channel inverters and a squaring inverter);
* L = 1.85 um puts clkw's rise 4.1 ns after clk's fall at ff_hot, the fast end
xl1 clkp l1 vdd vss nov_inv wn=0.3u wp=0.6u l=1.85u
xl2 l1 l2 vdd vss nov_inv wn=0.3u wp=0.6u l=1.85u
xl3 l2 l3 vdd vss nov_inv wn=0.3u wp=0.6u l=1.85u
xl4 l3 clkd vdd vss nov_inv wn=0.5u wp=1u
* ckc: tapped after the first delay stage (clk inverted, delayed), squared and buffered
* (clk rising to ckc rising: 1.07 ns tt)
xk1 l1 k1 vdd vss nov_inv wn=0.5u wp=1u
xk2 k1 k2 vdd vss nov_inv wn=0.5u wp=1u
xk3 k2 ckc vdd vss nov_inv wn=1u wp=2u
* power-down: pdb for the logic; ven = NOT pd, tapered to a wide PMOS (its gate moves only with
* pd, so its size costs no charge a shot): into 2 pF, 10-90 % edges 1.2 ns rising and 1.0 ns
* falling at ss_cold; a 1 mA, 3 ns refresh draw sags it 12 % at ss_cold (5 % tt) and it is
* back within 0.2 % 1 ns later
xp1 pd pdb vdd vss nov_inv wn=0.5u wp=1u
xp2 pdb pdx vdd vss nov_inv wn=2u wp=4u
xp3 pdx ven vdd vss nov_inv wn=8u wp=80u
* window clock shared by both slices: clkw = NOT clkp AND NOT clkd AND NOT pd
xcw clkp clkd pd clkw vdd vss nov_nor3
xsa vdd vss clkw shot_a pdb a_p1 a_p1b a_p2 a_p2b nov_slice
xsb vdd vss clkw shot_b pdb b_p1 b_p1b b_p2 b_p2b nov_slice
.ends nonoverlap
