* pumpcore: the drawn core, two equal pump slices on one output
* Slice a fires on each low sample; slice b only while the controller's strength state is set.
* Ports: vdd vss ven vout, per slice s: s_p1b s_p2b (phase complements), s_b1 s_b2 (cap bottoms)
.subckt pumpcore vdd vss ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2
Xa vdd vss ven vout a_p1b a_p2b a_b1 a_b2 pumpslice
Xb vdd vss ven vout b_p1b b_p2b b_b1 b_b2 pumpslice
.ends pumpcore
