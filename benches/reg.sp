dogpump reg: regulation at a fixed load from a pre-charged output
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
save v(vout) i(vdd) v(qdd) v(edd) i(vil) v(xdut.a_p2) v(xdut.b_p2) v(clk)
run

* window: 40 clocks after the pre-charge switch opens, then 200 clocks (see regfixture.inc)
let t0 = 0.1u + 60*50n
let t1 = t0 + 200*50n
meas tran vout_mean_v avg v(vout) from=$&t0 to=$&t1
meas tran iload_avg avg i(vil) from=$&t0 to=$&t1
meas tran q0 find v(qdd) at=$&t0
meas tran e0 find v(edd) at=$&t0
* t1 is the last time point
let q1 = v(qdd)[length(v(qdd)) - 1]
let e1 = v(edd)[length(v(edd)) - 1]
let idd_ua = 1e6*(q1 - q0)*1n/(t1 - t0)
let eff_pct = 100*vout_mean_v*iload_avg*(t1 - t0)/((e1 - e0)*1n)
echo "idd_ua = $&idd_ua"
echo "eff_pct = $&eff_pct"
write reg.raw v(vout) v(qdd) v(xdut.a_p2) v(xdut.b_p2) v(clk)
.endc
.end
