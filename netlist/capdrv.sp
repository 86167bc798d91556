* capdrv: non-inverting two-stage tapered buffer for one flying-cap bottom plate
*
* in: a slice phase (p1 or p2, 0/vdd); out: the bottom plate of a 4 pF cap_cmim, about 4.4 pF
* with the fast corner's 1.1x and wiring. Edges of 1-2 ns at ss_cold are all the pump needs
* (the bottom moves once a phase of about 20 ns), so the output stage is the smallest that
* meets them and the buffer has only two stages: every stage's own capacitance is charge
* drawn from vdd beyond the load's C vdd, and a third stage would add its own without
* shortening anything that matters.
*
* Charge beyond 4.4 pF x vdd, per full cycle (both edges), tt: about 0.13 pC, of which
* 0.08 pC into stage 1 (mostly the output stage's gate) and 0.05 pC in the output stage
* (its drain junctions and a small shoot-through: its input moves in about 0.2 ns, the
* output in about 1.2 ns, so both devices are seldom on together). ff_hot: 0.16 pC.
.subckt capdrv vdd vss in out
* stage 1: fan-out about 12 into the output stage; its 3 um of gate is all that the
* non-overlap output sees
x1p m in vdd vdd sg13_lv_pmos w=2u l=0.13u
x1n m in vss vss sg13_lv_nmos w=1u l=0.13u
* output stage: 26u/11u gives 10-90 % edges of about 1.7 ns (rise) and 1.7 ns (fall) into
* 4.4 pF at ss_cold (1.8 ns at ss_hot, 0.9 ns at ff_hot); 4 fingers each
x2p out m vdd vdd sg13_lv_pmos w=26u l=0.13u ng=4
x2n out m vss vss sg13_lv_nmos w=11u l=0.13u ng=4
.ends capdrv
