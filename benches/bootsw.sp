dogpump bootsw: gate drive and settling of the transfer switches at the end of transfer
* Slice a fires every clock (shot_a held high, slice b idle) into vout held at 2.0 V by a
* source, from all nodes at 0 V; the last of 40 clocks is measured. The controller is not
* needed: the phases come from nonoverlap, the cap bottoms from capdrv, as in the rail.
* Figures at the end of each switch's on phase (M1, M3: p2 falling; M2: p1 falling), finding R2:
*   mK_ae_v  gate (bootstrap node A) minus output terminal E: the switch's final gate drive
*   mK_de_v  input minus output terminal (D - E): what is left unsettled
*   iout     current delivered into vout, open loop at 2.0 V (one slice firing every clock)
.include ../netlist/pumpcore.sp
.param tclk=50n
Vdd vdd 0 {vdd}
* clock: a core clock buffer's output, 200 ohm, 0.2 ns edges
Vclk clkd 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clkd clk 200
Vpd pd 0 0
Vsa sa 0 {vdd}
Vsb sb 0 0
Xno vdd 0 clk pd sa sb ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b nonoverlap
Xda1 vdd 0 a_p2b a_b1 capdrv
Xda2 vdd 0 a_p2 a_b2 capdrv
Xdb1 vdd 0 b_p2b b_b1 capdrv
Xdb2 vdd 0 b_p2 b_b2 capdrv
Xcore vdd 0 ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2 a_n1 a_n2 b_n1 b_n2 pumpcore
Vout vout 0 2.0
Bm1ae m1ae 0 V=v(xcore.xa.xm1.a)-v(a_n1)
Bm1de m1de 0 V=v(vdd)-v(a_n1)
Bm2ae m2ae 0 V=v(xcore.xa.xm2.a)-v(a_n2)
Bm2de m2de 0 V=v(a_n1)-v(a_n2)
Bm3ae m3ae 0 V=v(xcore.xa.xm3.a)-v(vout)
Bm3de m3de 0 V=v(a_n2)-v(vout)
.tran 0.5n {40*tclk} uic
.meas tran m1_ae_v find v(m1ae) when v(a_p2)={vdd/2} fall=last
.meas tran m1_de_v find v(m1de) when v(a_p2)={vdd/2} fall=last
.meas tran m3_ae_v find v(m3ae) when v(a_p2)={vdd/2} fall=last
.meas tran m3_de_v find v(m3de) when v(a_p2)={vdd/2} fall=last
.meas tran m2_ae_v find v(m2ae) when v(a_p1)={vdd/2} fall=last
.meas tran m2_de_v find v(m2de) when v(a_p1)={vdd/2} fall=last
.meas tran iout avg i(Vout) from={30*tclk} to={40*tclk}
.end
