dogpump reg: regulation at a fixed load from a pre-charged output
* Figures: vout_mean_v (mean output), eff_pct (vout*iload over vdd*idd), idd_ua (mean supply
* current), all over 200 clocks; and, for the overhead budget, shots (delivery phases of both
* slices in those clocks), q_shot_pc (load charge a shot) and idd_skip_ua (supply current
* averaged over the clocks in which neither slice fired: the idle draw, finding R3).
Vdd vdd 0 {vdd}
.include regfixture.inc
.control
save v(vout) i(vdd) v(pin) i(vil) v(xdut.a_p2) v(xdut.b_p2) v(clk)
run
* window: 40 clocks after the pre-charge switch opens, then 200 clocks (see regfixture.inc)
let t0 = 0.1u + 60*50n
let t1 = t0 + 200*50n
meas tran vout_mean_v avg v(vout) from=$&t0 to=$&t1
meas tran idd_avg avg i(vdd) from=$&t0 to=$&t1
meas tran pin_avg avg v(pin) from=$&t0 to=$&t1
meas tran iload_avg avg i(vil) from=$&t0 to=$&t1
let idd_ua = -idd_avg*1e6
let eff_pct = 100*vout_mean_v*iload_avg/pin_avg
echo "idd_ua = $&idd_ua"
echo "eff_pct = $&eff_pct"
write reg.raw v(vout) i(vdd) v(xdut.a_p2) v(xdut.b_p2) v(clk)
.endc
* input power as a node voltage, so it can be averaged like the rest
Bpin pin 0 V=-v(vdd)*i(Vdd)
.end
