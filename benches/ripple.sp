dogpump ripple: output ripple with a square wave on the supply
* Figure: ripple_mv, the output's peak to peak over 200 clocks from a pre-charged output, with
* a 50 mV peak-to-peak 1 MHz square wave with 1 ns edges about the corner's vdd, at the source.
Vdd vdds 0 pulse({vdd-0.025} {vdd+0.025} 0 1n 1n 499n 1u)
.include regfixture.inc
.control
save v(vout)
run
* window: 20 clocks after the pre-charge switch opens, then 200 clocks (see regfixture.inc)
let t0 = 0.1u + 40*50n
let t1 = t0 + 200*50n
meas tran vmax max v(vout) from=$&t0 to=$&t1
meas tran vmin min v(vout) from=$&t0 to=$&t1
let ripple_mv = 1000*(vmax - vmin)
echo "ripple_mv = $&ripple_mv"
.endc
.end
