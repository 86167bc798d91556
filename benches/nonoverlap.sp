nonoverlap: dead times, shot window delay and power-down state of both slices
* clk 20 MHz (rises at 5 + 50k ns, falls at 30 + 50k ns, 0.1 ns edges); pd high until 57 ns.
* The controller runs on ckc, which falls 0.2-0.4 ns after clk, and its shots change 3 ns
* after that at its slowest, so here they change 3.5 ns after clk falls. Slice a shoots in the
* clock-low halves from 80, 130 and 230 ns, slice b from 130 and 230 ns.
* Loads: 100 fF on each phase complement that enters the core (64 fF of the drawn core's own
* wiring, 15 fF of route, about 20 fF of gates), 50 fF on each true phase, a capdrv into
* 4.4 pF on p2b and p2, a boost2x with 60 fF outputs on p1b and p2b, ven 2 pF, ckc 20 fF.
* Figures at 50 % of vdd: dead_ns, the dead time farthest toward a limit over every
* transition of both slices and their complements; window_ns, the shortest delay from ckc's
* falling edge to p1's fall; pd_mv, the highest phase output, C2 bottom drive or ven while pd
* is high; ckc_rise_ns, the shortest delay from clk's rising edge to ckc's. The gear is set with
* slice b's first shot and cleared 50 ns later: q2_park_v is slice a's C2 bottom drive in the idle
* after its first 2x shot (vdd when parked), q2_clear_v the same in the idle after the gear clears.
* boost2x and lvlshift belong to the drawn core's schematic, which this bench does not instantiate.
.include ../netlist/boost2x.sp
.include ../netlist/lvlshift.sp

* Power-up: every source is 0 V at t = 0, so the operating point is all nodes at 0 V (the
* operating point with the supply up does not converge at ss_cold, and ngspice would fall
* back to a transient one); vdd and pd rise together in 2 ns and pd then holds the state.
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 24.9n 50n)
vpd pd 0 pwl(0 0 2n {vdd} 56.9n {vdd} 57.1n 0)
vsa shot_a 0 pwl(0 0 83.4n 0 83.6n {vdd} 183.4n {vdd} 183.6n 0 233.4n 0 233.6n {vdd} 283.4n {vdd} 283.6n 0)
vsb shot_b 0 pwl(0 0 133.4n 0 133.6n {vdd} 183.4n {vdd} 183.6n 0 233.4n 0 233.6n {vdd} 283.4n {vdd} 283.6n 0)
vgear gear 0 pwl(0 0 133.4n 0 133.6n {vdd} 183.4n {vdd} 183.6n 0)
xdut vdd vss clk pd shot_a shot_b ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b
+ gear a_q2 a_s2 a_s4 a_hx a_hxb b_q2 b_s2 b_s4 b_hx b_hxb nonoverlap

* loads
ca1 a_p1 0 50f
ca1b a_p1b 0 100f
ca2 a_p2 0 50f
ca2b a_p2b 0 100f
cb1 b_p1 0 50f
cb1b b_p1b 0 100f
cb2 b_p2 0 50f
cb2b b_p2b 0 100f
xda1 vdd vss a_p2b a_b1 capdrv wn=3u
xda2 vdd vss a_q2 a_b2 capdrv
xdb1 vdd vss b_p2b b_b1 capdrv wn=3u
xdb2 vdd vss b_q2 b_b2 capdrv
cba1 a_b1 0 4.4p
cba2 a_b2 0 4.4p
cbb1 b_b1 0 4.4p
cbb2 b_b2 0 4.4p
xba vdd vss a_p1b a_p2b a_ck2 a_ck2b a_ckm boost2x
xbb vdd vss b_p1b b_p2b b_ck2 b_ck2b b_ckm boost2x
cka a_ck2 0 60f
ckab a_ck2b 0 60f
ckb b_ck2 0 60f
ckbb b_ck2b 0 60f
* level shifters of the held-off S6 gates, whose inputs these are, and their vhh
vhh vhh 0 {2*vdd}
xla2 vhh 0 a_s2 a_s2b a_h2 lvlshift
xla4 vhh 0 a_s4 a_s4b a_h4 lvlshift
xlb2 vhh 0 b_s2 b_s2b b_h2 lvlshift
xlb4 vhh 0 b_s4 b_s4b b_h4 lvlshift
* S3 gates of M2 and M4 with their routes
csa2 a_s2 0 25f
csa4 a_s4 0 25f
csb2 b_s2 0 25f
csb4 b_s4 0 25f
cven ven 0 2p
cckc ckc 0 20f

* Steps of up to 50 ps: the edges set their own steps, and the dead time read 3.5 ps off the
* run with 10 ps steps at tt, for a sixth of its time.
.tran 0.05n 300n
.control
run
let vh = vecmax(v(vdd))/2
let dmin = 1
let dmax = 0
let wmin = 1
* a measure that fails keeps its old value: each starts at -1 and a -1 left over voids the run
let bad = 0
* each shot window, from a little before clk's falling edge (td) on
set sl = a
foreach tf 79n 129n 229n
  let tc = -1
  let t1f = -1
  let t2r = -1
  let t2f = -1
  let t1r = -1
  let u1r = -1
  let u2f = -1
  let u2r = -1
  let u1f = -1
  meas tran tc  when v(ckc)=$&vh fall=1 td=$tf > /dev/null
  meas tran t1f when v({$sl}_p1)=$&vh fall=1 td=$tf > /dev/null
  meas tran t2r when v({$sl}_p2)=$&vh rise=1 td=$tf > /dev/null
  meas tran t2f when v({$sl}_p2)=$&vh fall=1 td=$tf > /dev/null
  meas tran t1r when v({$sl}_p1)=$&vh rise=1 td=$tf > /dev/null
  meas tran u1r when v({$sl}_p1b)=$&vh rise=1 td=$tf > /dev/null
  meas tran u2f when v({$sl}_p2b)=$&vh fall=1 td=$tf > /dev/null
  meas tran u2r when v({$sl}_p2b)=$&vh rise=1 td=$tf > /dev/null
  meas tran u1f when v({$sl}_p1b)=$&vh fall=1 td=$tf > /dev/null
  let tv = vector(9)
  let tv[0] = tc
  let tv[1] = t1f
  let tv[2] = t2r
  let tv[3] = t2f
  let tv[4] = t1r
  let tv[5] = u1r
  let tv[6] = u2f
  let tv[7] = u2r
  let tv[8] = u1f
  if vecmin(tv) < 0
    let bad = 1
  end
  let wd = t1f - tc
  let d = vector(4)
  let d[0] = t2r - t1f
  let d[1] = t1r - t2f
  let d[2] = u2f - u1r
  let d[3] = u1f - u2r
  if vecmin(d) < dmin
    let dmin = vecmin(d)
  end
  if vecmax(d) > dmax
    let dmax = vecmax(d)
  end
  if wd < wmin
    let wmin = wd
  end
end
set sl = b
foreach tf 129n 229n
  let tc = -1
  let t1f = -1
  let t2r = -1
  let t2f = -1
  let t1r = -1
  let u1r = -1
  let u2f = -1
  let u2r = -1
  let u1f = -1
  meas tran tc  when v(ckc)=$&vh fall=1 td=$tf > /dev/null
  meas tran t1f when v({$sl}_p1)=$&vh fall=1 td=$tf > /dev/null
  meas tran t2r when v({$sl}_p2)=$&vh rise=1 td=$tf > /dev/null
  meas tran t2f when v({$sl}_p2)=$&vh fall=1 td=$tf > /dev/null
  meas tran t1r when v({$sl}_p1)=$&vh rise=1 td=$tf > /dev/null
  meas tran u1r when v({$sl}_p1b)=$&vh rise=1 td=$tf > /dev/null
  meas tran u2f when v({$sl}_p2b)=$&vh fall=1 td=$tf > /dev/null
  meas tran u2r when v({$sl}_p2b)=$&vh rise=1 td=$tf > /dev/null
  meas tran u1f when v({$sl}_p1b)=$&vh fall=1 td=$tf > /dev/null
  let tv = vector(9)
  let tv[0] = tc
  let tv[1] = t1f
  let tv[2] = t2r
  let tv[3] = t2f
  let tv[4] = t1r
  let tv[5] = u1r
  let tv[6] = u2f
  let tv[7] = u2r
  let tv[8] = u1f
  if vecmin(tv) < 0
    let bad = 1
  end
  let wd = t1f - tc
  let d = vector(4)
  let d[0] = t2r - t1f
  let d[1] = t1r - t2f
  let d[2] = u2f - u1r
  let d[3] = u1f - u2r
  if vecmin(d) < dmin
    let dmin = vecmin(d)
  end
  if vecmax(d) > dmax
    let dmax = vecmax(d)
  end
  if wd < wmin
    let wmin = wd
  end
end
meas tran pa1 max v(a_p1) from=20n to=55n > /dev/null
meas tran pa2 max v(a_p2) from=20n to=55n > /dev/null
meas tran pb1 max v(b_p1) from=20n to=55n > /dev/null
meas tran pb2 max v(b_p2) from=20n to=55n > /dev/null
meas tran pv max v(ven) from=20n to=55n > /dev/null
meas tran qa2 max v(a_q2) from=20n to=55n > /dev/null
meas tran qb2 max v(b_q2) from=20n to=55n > /dev/null
let pdv = vector(7)
let pdv[0] = pa1
let pdv[1] = pa2
let pdv[2] = pb1
let pdv[3] = pb2
let pdv[4] = pv
let pdv[5] = qa2
let pdv[6] = qb2
* comparator clock after each rising edge of clk
let ckmin = 1
foreach tr 104n 154n 204n 254n
  let tk = -1
  let tcr = -1
  meas tran tcr when v(clk)=$&vh rise=1 td=$tr > /dev/null
  meas tran tk when v(ckc)=$&vh rise=1 td=$tr > /dev/null
  if tk < 0
    let bad = 1
  end
  if (tk - tcr) < ckmin
    let ckmin = tk - tcr
  end
end
let ckc_rise_ns = 1e9*ckmin
meas tran q2_park_v find v(a_q2) at=170n > /dev/null
meas tran q2_clear_v find v(a_q2) at=200n > /dev/null
let pd_mv = 1e3*vecmax(pdv)
* the dead time with the smaller margin to its limit (1 ns below, 2 ns above)
let dead_ns = 1e9*dmin
if (2e-9 - dmax) < (dmin - 1e-9)
  let dead_ns = 1e9*dmax
end
let window_ns = 1e9*wmin
if bad > 0
  echo "nonoverlap bench: a phase edge was not found, no figures"
else
  echo "dead_ns = $&dead_ns"
  echo "window_ns = $&window_ns"
  echo "pd_mv = $&pd_mv"
  echo "ckc_rise_ns = $&ckc_rise_ns"
  echo "q2_park_v = $&q2_park_v"
  echo "q2_clear_v = $&q2_clear_v"
end
.endc
.end
