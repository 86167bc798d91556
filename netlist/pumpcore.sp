* pumpcore: the drawn core, two equal pump slices on one output
.subckt pumpcore vdd vss ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2 a_n1 a_n2 b_n1 b_n2
+ a_s2 a_s2b a_s4 a_s4b b_s2 b_s2b b_s4 b_s4b
Xa vdd vss ven vout a_p1b a_p2b a_b1 a_b2 a_n1 a_n2 a_s2 a_s2b a_s4 a_s4b pumpslice
Xb vdd vss ven vout b_p1b b_p2b b_b1 b_b2 b_n1 b_n2 b_s2 b_s2b b_s4 b_s4b pumpslice
.ends pumpcore
