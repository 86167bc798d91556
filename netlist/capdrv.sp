* capdrv: two-stage tapered driver for one flying-cap bottom plate
.subckt capdrv vdd vss in out wn=11u

* input stage
* fan-out about 12; its 3 um of gate is all that the phase line sees
x1p m in vdd vdd sg13_lv_pmos w=2u l=0.13u
x1n m in vss vss sg13_lv_nmos w=1u l=0.13u

* output stage
* 1-2 ns edges into 4.4 pF at ss_cold are all the pump needs, and every extra stage's own
* charge comes from vdd beyond the load's. wn sets the falling edge alone: C1's bottom takes
* wn = 3u, so that n1 falls no faster than M1 can refill it on the first shot.
x2p out m vdd vdd sg13_lv_pmos w=26u l=0.13u ng=4
x2n out m vss vss sg13_lv_nmos w={wn} l=0.13u ng=4

.ends capdrv
