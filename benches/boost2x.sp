boost2x: start-up from all nodes at 0 V, 20 clocks of a non-overlapping pair at 20 MHz
* Start: every source is 0 V at t = 0 (vdd ramps to {vdd} in 1 ns), so the operating point
* has every node at 0 V; .ic pins the two floating outputs there as well. No uic.
* in = p1b and inb = p2b of a slice: complementary, both high in the 1.5 ns dead times.
* Clock k (k = 1..20): in rises at 26.15 + 50(k-1) ns (p1 falls), inb falls 1.5 ns later
* (p2 rises); inb rises at 51.15 + 50(k-1) ns (p2 falls), in falls 1.5 ns later (p1 rises).
* Edges 0.3 ns; times are 50 % points. Levels are read 0.5 ns before the next edge of the
* phase they belong to, i.e. after the dead-time bleed and any recharge:
*   ck2 low before in rises (975.65 ns), ck2 high before inb rises (1000.65 ns),
*   ck2b low before inb rises (1000.65 ns), ck2b high before in would rise (1025.65 ns).
.include ../netlist/boost2x.sp

vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
vin  in  0 pulse(0 {vdd} 26n 0.3n 0.3n 26.2n 50n)
vinb inb 0 pulse(0 {vdd} 1n  0.3n 0.3n 26.2n 50n)
xdut vdd vss in inb ck2 ck2b ckmax boost2x
* hv gate load of each output (S1 and helper gates of the bootstrapped switches), and of vhh
* the two level shifters' wells and output stages
cl1 ck2  0 60f
cl2 ck2b 0 60f
cl3 ckmax 0 70f
.ic v(ck2)=0 v(ck2b)=0

.tran 0.02n 1030n
.meas tran ck2_low_pct   find par('100*v(ck2)/v(vdd)')  at=975.65n
.meas tran ck2_high_pct  find par('100*v(ck2)/v(vdd)')  at=1000.65n
.meas tran ck2b_low_pct  find par('100*v(ck2b)/v(vdd)') at=1000.65n
.meas tran ck2b_high_pct find par('100*v(ck2b)/v(vdd)') at=1025.65n
.end
