* dogpump: the regulated 2.0 V rail, wiring only
* Ports: vdd vss clk (20 MHz from the bench) vref (1.0 V from the bench) pd vout ready
* Every block draws from the one vdd: clock buffer and non-overlap, cap drivers, 2vdd
* generators, bootstraps, divider, comparator (the controller runs as RTL through d_cosim).
.subckt dogpump vdd vss clk vref pd vout ready
* regulation controller: samples cmp on clk's falling edge, gates the slices (pulse skipping)
Xctl vdd vss clk pd cmp shot_a shot_b ready byp ctrl
* phases: delivery window 4 ns after clk falls, dead time 1-2 ns, all released in pd
Xno vdd vss clk pd shot_a shot_b ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b nonoverlap
* flying-cap bottom drivers: b1 = NOT p2, b2 = p2. b1 falls only as M1 turns on (not at p1's fall,
* a dead time earlier), so n1 is not pushed below the substrate before M1 refills it.
Xda1 vdd vss a_p2b a_b1 capdrv
Xda2 vdd vss a_p2 a_b2 capdrv
Xdb1 vdd vss b_p2b b_b1 capdrv
Xdb2 vdd vss b_p2 b_b2 capdrv
* the drawn core: two slices
Xcore vdd vss ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2 pumpcore
* sensing: fb = vout/2 against the filtered reference; q = 1 means fb below vref
Xdiv vout fb pd vss divider
Xref vref vref_f vss refrc
Xcmp vdd vss ckc vref_f fb cmp cmpb strongarm
* wire loads on the comparator outputs: the controller's input and its route, about 5 fF
* (a flop's D pin 2 fF, 30 um of Metal2 3 fF); the offset bench loads both outputs alike
Cwcmp cmp vss 5f
Cwcmpb cmpb vss 5f
* reservoir and start-up bypass
Xout vdd vss vout byp outstage
.ends dogpump
