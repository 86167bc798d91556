supcmp: supply comparison thresholds, supply current, overstress and power-down
* The supply ramps 1.10 -> 1.20 -> 1.10 V at 0.83 mV a clock. The block decides on every rising
* clock edge, so vth_up_v is vdd at the edge that sets sup and vth_dn_v at the edge that clears
* it, read to 0.83 mV. The comparator is continuous-time and lags the ramp by about 0.3 us, so
* both thresholds read 6 to 7 mV outside the static ones. Then vdd moves to the corner's own
* value for idd_ua (20 clocks, pd low). idd_pd_ua and sup_pd_mv come from an operating point
* with pd high at the corner's vdd, after the string has settled: in the transient its body
* capacitance takes about 6 us to discharge to vss through 13 Mohm.
* sup_delay_ns is the longest delay from a deciding clock edge to sup at half the supply.
* lv_vmax_v is the largest voltage between any two terminals of a mos device over the run.

.param tclk=50n

* supply through 1 ohm, with the grid's decoupling at the pin
* Without the capacitor the pin is a node of a few fF behind 1 ohm, and ngspice stopped with
* "timestep too small" at vdd as the clock counter toggled.
Vsup vsrc 0 pwl(0 1.10 0.4u 1.10 6.4u 1.20 6.6u 1.20 12.6u 1.10 12.8u 1.10 13u {vdd})
Rsup vsrc vdd 1
Cgrid vdd 0 100p
* ground as a node of its own, so that the overstress check can name it
Vss vss 0 0

* comparator clock
* 0/vdd, 0.2 ns edges through 200 ohm, high from 12 ns to 25 ns of each rail clock (the latest
* rise of ckc), stopped low in pd
Vck ckn 0 pulse(0 1 {12n - 0.1n} 0.2n 0.2n {13n - 0.2n} {tclk})
Vpdn pdn 0 0
Bck ckd 0 v=v(vdd)*v(ckn)*(1 - v(pdn))
Rck ckd clk 200
* the clock's route, as on ckc in the rail
Cwck clk 0 10f
Bpd pd 0 v=v(vdd)*v(pdn)
Vref vref 0 1.0

xdut vdd vss clk vref pd sup supcmp
* the controller's flop and its wire
csup sup 0 5f

* supply charge, integrated so that the simulator sums it
* Counted only while vdd is flat, where the decoupling carries no current.
Bq 0 qdd I=-i(Vsup)
Cq qdd 0 1n

* start with sup low
.ic v(xdut.q)=0 v(xdut.qx)=1.10 v(xdut.s)=1.10 v(qdd)=0

* Steps of up to 0.5 ns: at ff_hot the thresholds and hysteresis read as with 0.2 ns, for 60 %
* of the time. With 1 ns the flop's output moved 41 ns after its deciding edge there and the upper
* threshold read one ramp step low.
.tran 0.5n {291*tclk} 0 0.5n

.control
* terminals of every mos device (d g s b), in the netlist's order
set term = ( )
set term = ( $term vdd pd xdut.npd vdd )
set term = ( $term xdut.npd pd xdut.ntop vdd )
set term = ( $term xdut.vs xdut.q xdut.tb vdd )
set term = ( $term xdut.vs xdut.qx xdut.ta vdd )
set term = ( $term xdut.nrt pd vdd vdd )
set term = ( $term xdut.nbias xdut.nbias vss vss )
set term = ( $term xdut.nbias pd vss vss )
set term = ( $term xdut.tail xdut.nbias vss vss )
set term = ( $term xdut.d1 xdut.vs xdut.tail vss )
set term = ( $term xdut.d2 xdut.vrf xdut.tail vss )
set term = ( $term xdut.d1 xdut.d1 vdd vdd )
set term = ( $term xdut.d2 xdut.d1 vdd vdd )
set term = ( $term xdut.o xdut.d2 vdd vdd )
set term = ( $term xdut.o xdut.nbias vss vss )
set term = ( $term xdut.o xdut.pdb vdd vdd )
set term = ( $term xdut.dn xdut.o vss vss )
set term = ( $term xdut.dn xdut.o vdd vdd )
set term = ( $term xdut.pdb pd vss vss )
set term = ( $term xdut.pdb pd vdd vdd )
set term = ( $term xdut.ckb clk vss vss )
set term = ( $term xdut.ckb clk vdd vdd )
set term = ( $term xdut.ckt xdut.ckb vss vss )
set term = ( $term xdut.ckt xdut.ckb vdd vdd )
set term = ( $term xdut.m xdut.ckb xdut.dn vss )
set term = ( $term xdut.m xdut.ckt xdut.dn vdd )
set term = ( $term xdut.mi xdut.m vss vss )
set term = ( $term xdut.mi xdut.m vdd vdd )
set term = ( $term xdut.mf xdut.mi vss vss )
set term = ( $term xdut.mf xdut.mi vdd vdd )
set term = ( $term xdut.m xdut.ckt xdut.mf vss )
set term = ( $term xdut.m xdut.ckb xdut.mf vdd )
set term = ( $term xdut.s xdut.ckt xdut.mi vss )
set term = ( $term xdut.s xdut.ckb xdut.mi vdd )
set term = ( $term xdut.nq xdut.s vdd vdd )
set term = ( $term xdut.q pd xdut.nq vdd )
set term = ( $term xdut.q xdut.s vss vss )
set term = ( $term xdut.q pd vss vss )
set term = ( $term xdut.qx xdut.q vss vss )
set term = ( $term xdut.qx xdut.q vdd vdd )
set term = ( $term xdut.s xdut.ckb xdut.qx vss )
set term = ( $term xdut.s xdut.ckt xdut.qx vdd )
set term = ( $term sup xdut.qx vss vss )
set term = ( $term sup xdut.qx vdd vdd )

save v(sup) v(vdd) v(vss) v(clk) v(pd) v(vref) v(qdd) i(vsup)
foreach n ntop pdb npd vs q tb qx ta nrt nbias tail d1 d2 vrf o dn ckb ckt m mi mf s nq
  save v(xdut.$n)
end
run

* sup at half the supply; deciding edges at 12 ns + k tclk
let h = v(sup) - 0.5*v(vdd)
let up = (h gt 0) * (time gt 0.4u) * (time lt 6.6u)
let tup = vecmin(up*time + (1 - up)*1)
let dn = (h lt 0) * (time gt 6.6u) * (time gt tup) * (time lt 12.8u)
let tdn = vecmin(dn*time + (1 - dn)*1)
let eup = 12n + 50n*floor((tup - 12n)/50n)
let edn = 12n + 50n*floor((tdn - 12n)/50n)
if tup > 0.9
  echo "supcmp: sup never rose on the up ramp"
else
  meas tran vth_up_v find v(vdd) at=$&eup
end
if tdn > 0.9
  echo "supcmp: sup never fell on the down ramp"
else
  meas tran vth_dn_v find v(vdd) at=$&edn
end
if tup < 0.9
if tdn < 0.9
  let hyst_mv = 1000*(vth_up_v - vth_dn_v)
  let dup = 1e9*(tup - eup)
  let ddn = 1e9*(tdn - edn)
  let sup_delay_ns = max(dup, ddn)
  echo "hyst_mv = $&hyst_mv"
  echo "sup_delay_ns = $&sup_delay_ns"
end
end

* supply current at the corner's vdd over 20 clocks
let t0 = 270*50n
let t1 = 290*50n
meas tran q0 find v(qdd) at=$&t0
meas tran q1 find v(qdd) at=$&t1
let idd_ua = 1e6*(q1 - q0)*1n/(t1 - t0)
echo "idd_ua = $&idd_ua"

* overstress: every pair of each device's terminals at every time point
* A pair whose vectors are missing leaves w at -1, and the figure is then not printed.
let lv_vmax_v = 0
let missing = 0
let ndev = $#term/4
let k = 0
repeat $&ndev
  foreach a 1 2 3
    foreach b 2 3 4
      if $b > $a
        let ja = 4*k + $a
        let jb = 4*k + $b
        let w = -1
        let w = vecmax(abs(v($term[$&ja]) - v($term[$&jb])))
        if w < 0
          let missing = missing + 1
        end
        if w > lv_vmax_v
          let lv_vmax_v = w
          let worst = k + 1
        end
      end
    end
  end
  let k = k + 1
end
if missing > 0
  echo "supcmp: $&missing terminal pairs have no vectors"
else
  echo "lv_vmax_v = $&lv_vmax_v"
  echo "lv_vmax at device $&worst of $&ndev"
end

* power-down
let vc = v(vdd)[length(v(vdd)) - 1]
alter vpdn dc = 1
alter @vsup[pwl] = [ 0 $&vc 1 $&vc ]
op
let idd_pd_ua = -1e6*i(vsup)
let sup_pd_mv = 1000*v(sup)
echo "idd_pd_ua = $&idd_pd_ua"
echo "sup_pd_mv = $&sup_pd_mv"
.endc
.end
