dogpump model comparator: StrongARM with the rail's source impedances, ramp or steps on vout
* fb comes from a stiff vout through the divider and vref_f from a stiff 1.0 V through refrc, as
* in the rail. The clock is ckc's buffer (about 2 kohm, 0.2 ns edges) and rises at k x 50 ns.
* mode 0: vout holds vlo for 0.2 us, then ramps to vhi in tramp (fb rises through vref_f).
* mode 1: vout steps between vtrip - vstep and vtrip + vstep at every falling clock edge, so
* that q toggles every clock.

* Same tolerance as the offset bench, for the same reason: sub-mV differences of two RC nodes
* kicked by the comparator every clock.
.options reltol=1e-4

.param mode=0 vlo=1.97 vhi=2.03 tramp=1.2u vtrip=2.0 vstep=4m tstop=1.45u tclk=50n

Vddc vddc 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {tclk-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clks clk 2k
Cwckc clk 0 10f
Vramp vr 0 pwl(0 {vlo} 0.2u {vlo} {0.2u + tramp} {vhi})
Vsq vs 0 pulse({vtrip - vstep} {vtrip + vstep} {1.5*tclk} 0.2n 0.2n {tclk - 0.2n} {2*tclk})
Bout vout 0 V={mode < 0.5 ? v(vr) : v(vs)}
Vref vref 0 1.0

Xdiv vout fb 0 0 divider
Xref vref vref_f 0 refrc
Xcmp vddc 0 clk vref_f fb q qb strongarm
Cwfb fb 0 5f
* the controller's input and its wire on each output
Cq q 0 5f
Cqb qb 0 5f
* the latch starts in its state for fb below vref_f
.ic v(q)={vdd} v(qb)=0

* comparator supply, and the charge that its clock pin takes from the buffer
Bqc 0 qc I=-i(Vddc)
Cqc qc 0 1n
Bqk 0 qk I=max(-i(Vclk), 0)
Cqk qk 0 1n

.tran 0.1n {tstop}
.control
save v(q) v(fb) v(vref_f) v(clk) v(qc) v(qk) v(vout)
run
write comparator.raw v(q) v(fb) v(vref_f) v(clk) v(qc) v(qk) v(vout)
.endc
.end
