dogpump ctrlpower: the controller in the kit's cells, supply current in regulation and power-down
.include ../netlist/ctrl_cells.sp

* timing
* pd falls at 110 ns and the clock runs 56 cycles from 125 ns, then stops low as the rail's
* pd-gated clock does; pd rises 10 ns after the clock stops. Falling edge n is at
* 150 ns + (n - 1) tclk. Edges 1-2 release the synchroniser, 3-18 are the hold, the first
* high sample is at edge 19 and ready follows at edge 27.
.param tclk=50n tc0=125n ncyc=56
* gear: sup = 0 regulates in 3x, sup = 1 in 2x from the edge where ready rises
.param sup=0
.param trel=110n tpd={tc0 + ncyc*tclk + 10n} tend={tpd + 400n}
* regulation window: edges 29-52, two periods of the cmp pattern
.param ta={tc0 + 28*tclk} tb={tc0 + 52*tclk}
* power-down window: from 100 ns after pd rises to the end
.param tq={tpd + 100n}
.csparam tclk={tclk}
.csparam tc0={tc0}
.csparam ta={ta}
.csparam tb={tb}
.csparam tq={tq}
.csparam tend={tend}
.csparam sup={sup}

* supplies
* The operating point is taken with pd asserted, which resets every flop and holds the clock
* gate's latch open, so no latch is left to chance. A ramp of the supply from 0 V instead
* stopped with "timestep too small" at ss_hot.
Vdd vdd 0 {vdd}
Vpd pds 0 pwl(0 {vdd} {trel} {vdd} {trel + 0.2n} 0 {tpd} 0 {tpd + 0.2n} {vdd})
Rpd pds pd 1k

* clock: the rail's ckc buffer, an inverter of 1 um NMOS and 2 um PMOS, about 2 kohm
Vclk clks 0 pulse(0 {vdd} {tc0} 0.2n 0.2n {tclk/2 - 0.2n} {tclk} {ncyc})
Rclk clks clk 2k

* cmp pattern
* One 12-clock cycle of the testbench's charge-per-clock plant at typical and 50 uA after
* ready (cmp = 1 is a low sample): 1 0 0 1 1 1 0 1 0 0 1 1. Seven lows in twelve, three of
* them with both slices, carry 2.5 pC a clock at 3 pC a slice shot, and the cycle sets and
* clears strong twice, so every regulation flop moves. The three runs of lows are three pulse sources in series; cmp
* changes 3 ns after the rising edge, as the comparator's latch does, and stands still
* before pd, as it does when the clock stops.
* In 2x a third low in a row shifts up at once, so with sup = 1 the runs of three lows are cut
* to two: 0 0 0 1 1 0 0 1 0 0 1 1, five lows in twelve, every one with both slices. strong
* then stays clear, as it does in a steady 2x.
.param lowrun={3 - sup}
Vcmpa cmp1 0 pulse(0 {vdd} {tc0 + 3n + 3*tclk} 0.2n 0.2n {lowrun*tclk - 0.2n} {12*tclk} 5)
Vcmpb cmp2 cmp1 pulse(0 {vdd} {tc0 + 3n + 7*tclk} 0.2n 0.2n {tclk - 0.2n} {12*tclk} 5)
Vcmpc cmp3 cmp2 pulse(0 {vdd} {tc0 + 3n + 10*tclk} 0.2n 0.2n {lowrun*tclk - 0.2n} {12*tclk} 4)
* the comparator's SR latch output, 0.5 um devices
Rcmp cmp3 cmp 5k

* supply comparison: a latch output of the same size, held through the run
Vsup sups 0 {sup*vdd}
Rsup sups sup 5k

Xdut vdd 0 clk pd cmp sup shot_a shot_b ready byp gear ctrl_cells

* loads: the next stage's input and its route (nonoverlap's window gate, outstage's en buffer)
Csa shot_a 0 5f
Csb shot_b 0 5f
Crdy ready 0 5f
Cbyp byp 0 5f
Cgear gear 0 5f

* supply and clock charge
* Integrated on capacitors so that the simulator's own formula sums them. The clock's share
* is what its buffer draws from vdd, the charge into the clock pin while it rises.
Bqdd 0 qdd I=-i(Vdd)
Cqdd qdd 0 10p
Bqpd 0 qpd I=-i(Vdd)*u(time - {tq})
Cqpd qpd 0 1p
Bqclk 0 qclk I=max(-i(Vclk), 0)
Cqclk qclk 0 10p
.ic v(qdd)=0 v(qpd)=0 v(qclk)=0

* A 1 ns step limit stopped with "timestep too small" at tt, on a clock edge that switched
* the master latches of several flops at once.
.tran 0.5n {tend}
.control
save i(vdd) i(vclk) v(vdd) v(clk) v(shot_a) v(shot_b) v(ready) v(byp) v(gear) v(qdd) v(qpd) v(qclk)
run
let vh = vecmax(v(vdd))/2

* mean currents
meas tran qa find v(qdd) at=$&ta > /dev/null
meas tran qb find v(qdd) at=$&tb > /dev/null
meas tran ca find v(qclk) at=$&ta > /dev/null
meas tran cb find v(qclk) at=$&tb > /dev/null
let qe = v(qpd)[length(v(qpd)) - 1]
let idd_ua = 1e6*(qb - qa)*10p/(tb - ta)
let iclk_ua = 1e6*(cb - ca)*10p/(tb - ta)
let idd_pd_ua = 1e6*qe*1p/(tend - tq)

* every edge of the window: outputs as the pattern gives them, and the slowest shot
* a measure that fails keeps its old value: each starts at -1 and a -1 left over voids the run
if sup > 0.5
  compose pat_a values 0 0 0 1 1 0 0 1 0 0 1 1
  compose pat_b values 0 0 0 1 1 0 0 1 0 0 1 1
else
  compose pat_a values 1 0 0 1 1 1 0 1 0 0 1 1
  compose pat_b values 1 0 0 0 0 1 0 1 0 0 0 0
end
let wrong = 0
let bad = 0
let tcq = 0
let n = 29
while n <= 52
  let k = n - 1 - 12*floor((n - 1)/12)
  let te = tc0 + (n - 1)*tclk + tclk/2
  let tsearch = te - 5n
  let tf = -1
  meas tran tf when v(clk)=$&vh fall=1 td=$&tsearch > /dev/null
  if tf < 0
    let bad = bad + 1
  end
  foreach out shot_a shot_b
    let tx = -1
    meas tran tx when v($out)=$&vh cross=1 td=$&tf > /dev/null
    if tx < 0
      let bad = bad + 1
    end
    if tx - tf < 10n
      if tx - tf > tcq
        let tcq = tx - tf
      end
    end
  end
  let tsample = te + 10n
  let sa = -1
  let sb = -1
  let sr = -1
  let sy = -1
  let sg = -1
  meas tran sa find v(shot_a) at=$&tsample > /dev/null
  meas tran sb find v(shot_b) at=$&tsample > /dev/null
  meas tran sr find v(ready) at=$&tsample > /dev/null
  meas tran sy find v(byp) at=$&tsample > /dev/null
  meas tran sg find v(gear) at=$&tsample > /dev/null
  let sv = vector(5)
  let sv[0] = sa
  let sv[1] = sb
  let sv[2] = sr
  let sv[3] = sy
  let sv[4] = sg
  if vecmin(sv) < -0.5
    let bad = bad + 1
  end
  if (sa > vh) ne pat_a[k]
    let wrong = wrong + 1
  end
  if (sb > vh) ne pat_b[k]
    let wrong = wrong + 1
  end
  if (sr < vh) or (sy > vh)
    let wrong = wrong + 1
  end
  if (sg > vh) ne (sup > 0.5)
    let wrong = wrong + 1
  end
  let n = n + 1
end
let tcq_ns = tcq*1e9

if (wrong > 0) or (bad > 0)
  echo "ctrlpower: $&wrong outputs against the pattern and $&bad failed measures in the window"
else
  echo "idd_ua = $&idd_ua"
  echo "idd_pd_ua = $&idd_pd_ua"
  echo "iclk_ua = $&iclk_ua"
  echo "tcq_ns = $&tcq_ns"
end
.endc
.end
