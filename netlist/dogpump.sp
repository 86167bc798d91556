* dogpump: the regulated 2.0 V rail, wiring only
.subckt dogpump vdd vss clk vref pd vout ready
* regulation controller on ckc, the pd-gated clock: samples cmp on its falling edge and gates the slices
Xctl vdd vss ckc pd cmp sup shot_a shot_b ready byp gear ctrl
* phases: delivery window 4 ns after clk falls, dead time 1-2 ns, all released in pd
Xno vdd vss clk pd shot_a shot_b ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b
+ gear a_q2 a_s2 a_s2b a_s4 a_s4b b_q2 b_s2 b_s2b b_s4 b_s4b nonoverlap
* flying-cap bottom drivers: b1 = NOT p2, b2 = p2 or parked high in 2x
* b1 falls as M1 turns on, and slowly (wn = 3u), so that M1 can refill n1 as it falls. On the
* first shot M1's bootstrap is weak, and a fast fall pulled n1 (M2's tub) below the substrate.
Xda1 vdd vss a_p2b a_b1 capdrv wn=3u
Xda2 vdd vss a_q2 a_b2 capdrv
Xdb1 vdd vss b_p2b b_b1 capdrv wn=3u
Xdb2 vdd vss b_q2 b_b2 capdrv
* the drawn core: two slices
Xcore vdd vss ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2 a_n1 a_n2 b_n1 b_n2
+ a_s2 a_s2b a_s4 a_s4b b_s2 b_s2b b_s4 b_s4b pumpcore
* junctions of the core's nBuLay tubs, which no extraction brings: zero-bias values from the
* drawn tubs' area and perimeter with the kit's isolation-box diode (70 aF/um^2, 471 aF/um);
* reverse bias lowers them, so these err on the costly side. n1 holds the tubs of M2 and M4.
Ctuban1 a_n1 vss 63.4f
Ctuban2 a_n2 vss 31.7f
Ctubbn1 b_n1 vss 63.4f
Ctubbn2 b_n2 vss 31.7f
Ctubvdd vdd vss 93.6f
Ctubven ven vss 117.1f
* sensing: fb = vout/2 against the filtered reference; q = 1 means fb below vref
Xdiv vout fb pd vss divider
Xref vref vref_f vss refrc
Xcmp vdd vss ckc vref_f fb cmp cmpb strongarm
* wire loads on the comparator outputs: the controller's input and its route, about 5 fF
* (a flop's D pin 2 fF, 30 um of Metal2 3 fF); the offset bench loads both outputs alike
Cwcmp cmp vss 5f
Cwcmpb cmpb vss 5f
* supply comparison: sup = 1 allows the 2x gear
Xsup vdd vss ckc vref pd sup supcmp
Cwsup sup vss 5f
* wire loads between the blocks, at 0.1 fF/um of Metal2 (the kit's Magic extraction gives
* 18 aF/um^2 and 35 aF/um an edge to substrate; neighbours about as much again): 150 um
* from nonoverlap to the core for each phase line, gear line and ven, 100 um from capdrv to
* each cap bottom, 100 um of the comparator's clock, 50 um of fb
Cwap1b a_p1b vss 15f
Cwap2b a_p2b vss 15f
Cwbp1b b_p1b vss 15f
Cwbp2b b_p2b vss 15f
Cwven ven vss 15f
Cwab1 a_b1 vss 10f
Cwab2 a_b2 vss 10f
Cwbb1 b_b1 vss 10f
Cwbb2 b_b2 vss 10f
Cwas2 a_s2 vss 15f
Cwas2b a_s2b vss 15f
Cwas4 a_s4 vss 15f
Cwas4b a_s4b vss 15f
Cwbs2 b_s2 vss 15f
Cwbs2b b_s2b vss 15f
Cwbs4 b_s4 vss 15f
Cwbs4b b_s4b vss 15f
Cwgear gear vss 15f
Cwckc ckc vss 10f
Cwfb fb vss 5f
* reservoir and start-up bypass
Xout vdd vss vout byp outstage
.ends dogpump
