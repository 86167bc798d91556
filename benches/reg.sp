dogpump reg: regulation at a fixed load from a pre-charged output, controller as RTL
Vdd vdds 0 {vdd}
.include regfixture.inc

* supply charge and energy
* Integrated on capacitors, so the simulator's own formula sums them: a trapezoid mean of the
* sampled supply current read 0.8 % low at a 0.5 ns step limit and 3.5 % low at 2 ns.
Bqdd 0 qdd I=-i(Vdd)
Cqdd qdd 0 1n
Bedd 0 edd I=-v(vdd)*i(Vdd)
Cedd edd 0 1n

.control
save v(vout) v(qdd) v(edd) i(vil) v(xdut.a_p2) v(xdut.b_p2) v(xdut.gear)
run

* window: 20 clocks after the pre-charge switch opens, then 200 clocks (see regfixture.inc)
let t0 = 0.1u + 40*50n
let t1 = t0 + 200*50n
meas tran vout_mean_v avg v(vout) from=$&t0 to=$&t1
meas tran iload_avg avg i(vil) from=$&t0 to=$&t1
meas tran q0 find v(qdd) at=$&t0
meas tran e0 find v(edd) at=$&t0
* t1 is the last time point
let q1 = v(qdd)[length(v(qdd)) - 1]
let e1 = v(edd)[length(v(edd)) - 1]
let q_rail_pc = 1e12*(q1 - q0)*1n
let e_rail_pj = 1e12*(e1 - e0)*1n
let tend = time[length(time) - 1]
echo "t0_s = $&t0"
echo "t1_s = $&t1"
echo "tend_s = $&tend"
echo "q_rail_pc = $&q_rail_pc"
echo "e_rail_pj = $&e_rail_pj"
write reg.raw v(vout) v(qdd) v(edd) v(xdut.a_p2) v(xdut.b_p2) v(xdut.gear)
.endc
.end
