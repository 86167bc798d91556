offset: StrongARM input offset with the rail's source impedances, one mismatch sample
* inn = fb: a stiff vout through the divider block (pd = 0), as in the rail.
* inp = vref_f: a stiff 1.0 V vref through refrc, as in the rail.
* 20 MHz clock with 0.1 ns edges; the comparator evaluates on each rising edge.
* vout ramps up slowly through 2.0 V, so fb rises through vref_f: q = 1 while fb is below the
* trip point and falls at the first decision above it.
* Run 1 (coarse): fb from vref - 25 mV to vref + 25 mV at 2 mV a clock.
* Run 2 (fine, same sample after alterparam and reset): fb from 3 mV below to 3 mV above the
* coarse trip at 0.15 mV a clock.
* Offset = fb - vref_f at the end of the precharge before a decision, the inputs as the
* comparator sees them (the divider's own ratio error is not in it; the kickback reaches both
* inputs alike), averaged over the first decision with q = 0 and the one before it. offset_mv > 0: the comparator trips with fb above vref_f (the rail
* regulates high).

* reltol 1e-4 here, tighter than the project's 1e-3: the offset rests on sub-mV differences of
* two RC nodes kicked by 23 mV every clock. At 1e-3 one sample (tt, seed 2) moved by 0.44 mV
* and another stopped with "timestep too small" at fb; 1e-4 agrees with 1e-5 within 0.01 mV.
.options reltol=1e-4

.param vlo = 1.95
.param vhi = 2.05
.param tramp = 1.25u

vdd   vdd   0  {vdd}
vclk  clk   0  pulse(0 {vdd} 49.95n 0.1n 0.1n 24.9n 50n)
* vout: 0.2 us at vlo, then a ramp of tramp to vhi (coarse: 25 clocks)
vout  vout  0  pwl(0 {vlo} 0.2u {vlo} {0.2u + tramp} {vhi})
vref  vref  0  1.0

xdiv  vout  fb  0  0  divider
xref  vref  vref_f  0  refrc
xcmp  vdd  0  clk  vref_f  fb  q  qb  strongarm
* the controller's input and its wire on each output
cq    q   0  5f
cqb   qb  0  5f
* start the latch in its state for fb below vref_f
.ic v(q)={vdd} v(qb)=0

.tran 1n 1.55u
.control
* Only let and echo below: the one printed figure is offset_mv.
save v(q) v(fb) v(vref_f) v(vdd)
run
* Rising clock edges (50% of vdd) fall at k x 50 ns. tq: the first time after 0.15 us with q
* below 0.2 vdd (1 s if none). The deciding edge te is the last one before tq; the inputs are
* read 0.5 ns before it, at the end of the precharge. A trip before 0.3 us (fewer than three
* decisions with q = 1 at the start of a ramp) means the trip lies below the ramp: no figure.
let vl = 0.2*v(vdd)[0]
let b = (v(q) lt vl) * (time gt 0.15u)
let tq = vecmin(b*time + (1 - b)*1)
if tq < 0.3u
  echo "offset: trip below the coarse ramp (offset under about -21 mV)"
else
if tq > 0.9
  echo "offset: no decision with q = 0 in the coarse ramp (offset over +25 mV)"
else
  * fine ramp centred on vout at the coarse trip (so the divider's own error does not move the
  * window): vout +-6 mV (fb +-3 mV) over 2 us, fb 0.15 mV a clock. vc is vout at the
  * deciding edge of the coarse ramp (vlo = 1.95, vhi = 2.05, tramp = 1.25u above).
  let te = 50n*floor(tq/50n)
  let vc = 1.95 + 0.1*(te - 0.2u)/1.25u
  let lo = vc - 6m
  let hi = vc + 6m
  alterparam vlo = $&lo
  alterparam vhi = $&hi
  alterparam tramp = 2u
  reset
  tran 1n 2.3u
  let vl = 0.2*v(vdd)[0]
  let b = (v(q) lt vl) * (time gt 0.15u)
  let tq = vecmin(b*time + (1 - b)*1)
  if tq < 0.3u
    echo "offset: trip below the fine ramp"
  else
  if tq > 0.9
    echo "offset: no decision with q = 0 in the fine ramp"
  else
    let te = 50n*floor(tq/50n)
    let w = time le (te - 0.5n)
    let k = mean(w)*length(w) - 1
    let w0 = time le (te - 50.5n)
    let k0 = mean(w0)*length(w0) - 1
    * mean of the first decision with q = 0 and the one before it
    let offs = 1000*((v(fb)[k] - v(vref_f)[k]) + (v(fb)[k0] - v(vref_f)[k0]))/2
    echo "offset_mv = $&offs"
  end
  end
end
end
.endc
.end
