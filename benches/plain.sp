dogpump plain: regulation in a plain deck, ideal supply and clock, no breakpoints
.include ../netlist/dogpump.sp
.include ../netlist/ctrl.sp
.param tclk=50n trel={0.1u + 20*tclk} tend={trel + 40*tclk}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vref vref 0 1.0
Vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0)
Xdut vdd 0 clk vref pd vout ready dogpump
Cload vout 0 100p
Bload vout 0 I=50u*tanh(max(v(vout),0)/0.05)

* pre-charged output, and the reference filter settled before enable
Vpre pre 0 2.0
Vrel rel 0 pwl(0 1 {trel} 1 {trel+1n} 0)
Spre vout pre rel 0 swpre
.model swpre sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
Vrs rs 0 pwl(0 1 0.1u 1 {0.1u+1n} 0)
Sref vref xdut.vref_f rs 0 swref
Ssup vref xdut.xsup.vrf rs 0 swref
.model swref sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* the step limit that the datasheet gives integrators
.tran 0.5n {tend} 0 0.2n uic
.control
save v(vout) v(xdut.a_p2) v(xdut.b_p2) v(xdut.ckc)
run
let vh = vecmax(v(xdut.ckc))/2
let tclk = 50n
let tstart = 0.1u + 20*tclk
let shots = 0
let k = 0
while k < 40
  let ta = tstart + k*tclk
  let tb = ta + tclk
  meas tran pa max v(xdut.a_p2) from=$&ta to=$&tb > /dev/null
  meas tran pb max v(xdut.b_p2) from=$&ta to=$&tb > /dev/null
  let shots = shots + (pa gt vh) + (pb gt vh)
  let k = k + 1
end
meas tran vout_mean_v avg v(vout) from=$&tstart to=$&tb
echo "shots = $&shots"
.endc
.end
