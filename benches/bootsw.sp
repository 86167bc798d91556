dogpump bootsw: gate drive and settling of the transfer switches, and the held-off state
* Slice a fires every clock (shot_a held high, slice b idle) into vout held at 2.0 V by a
* source: 16 clocks in 3x, then 16 in 2x, with the top plates, bootstrap nodes, 2vdd clocks and
* vhh started near their running levels. The last clock of each is measured. The controller is not needed: the phases come from nonoverlap, the cap bottoms from
* capdrv, as in the rail.
* Figures at the end of each switch's on phase (M1, M3: p2 falling; M2, M4: p1 falling), finding R2:
*   mK_ae_v  gate (bootstrap node A) minus output terminal E: the switch's final gate drive
*   mK_de_v  input minus output terminal (D - E): what is left unsettled
*   iout     current delivered into vout in 3x, open loop at 2.0 V (one slice firing every clock)
*   iout2x   the same in 2x
*   m4_ckc_v M4's D - E as the comparator's clock rises in 2x: its delivery left unsettled
* Held-off state, finding R21: a copy of the switch whose gates follow M4 of slice a in 3x
* (hold4) and M2 of slice a in 2x (hold2), with d at 2vdd. e is joined to d, because the body
* diode conducts from d to e in the pumping direction and is not a helper. hold4_na and hold2_na
* are the mean currents from d over the last 10 clocks of each gear, in nA.
.include ../netlist/pumpcore.sp
* the held-off copies are schematic switches, also where the core is the extracted layout
.include ../netlist/bootsw.sp
.param tclk=50n
Vdd vdd 0 {vdd}
* clock: a core clock buffer's output, 200 ohm, 0.2 ns edges
Vclk clkd 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clkd clk 200
Vpd pd 0 0
Vsa sa 0 {vdd}
Vsb sb 0 0
* gear: 2x from the falling edge at 16 clocks, set 3.5 ns after it as the controller would
Vgear gear 0 pwl(0 0 {16*tclk + 3.4n} 0 {16*tclk + 3.6n} {vdd})
Xno vdd 0 clk pd sa sb ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b
+ gear a_q2 a_s2 a_s2b a_s4 a_s4b b_q2 b_s2 b_s2b b_s4 b_s4b nonoverlap
Xda1 vdd 0 a_p2b a_b1 capdrv wn=3u
Xda2 vdd 0 a_q2 a_b2 capdrv
Xdb1 vdd 0 b_p2b b_b1 capdrv wn=3u
Xdb2 vdd 0 b_q2 b_b2 capdrv
Xcore vdd 0 ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2 a_n1 a_n2 b_n1 b_n2
+ a_s2 a_s2b a_s4 a_s4b b_s2 b_s2b b_s4 b_s4b pumpcore
Vout vout 0 2.0
Bm1ae m1ae 0 V=v(xcore.xa.xm1.a)-v(a_n1)
Bm1de m1de 0 V=v(vdd)-v(a_n1)
Bm2ae m2ae 0 V=v(xcore.xa.xm2.a)-v(a_n2)
Bm2de m2de 0 V=v(a_n1)-v(a_n2)
Bm3ae m3ae 0 V=v(xcore.xa.xm3.a)-v(vout)
Bm3de m3de 0 V=v(a_n2)-v(vout)
Bm4ae m4ae 0 V=v(xcore.xa.xm4.a)-v(vout)
Bm4de m4de 0 V=v(a_n1)-v(vout)

* held-off copies: S1 on the slice's ck1h, S6 on the level shifter's output, S3 on the held input
Bck1 ck1c 0 V=v(xcore.xa.ck1h)
Bh4 h4c 0 V=v(xcore.xa.h4)
Bh2 h2c 0 V=v(xcore.xa.h2)
Vd4 d4 0 {2*vdd}
Vd2 d2 0 {2*vdd}
Xhold4 d4 d4 ven 0 a_s4 ck1c h4c bootsw wm=30u lm=0.6u nm=6 cbw=25.8u ws6=4u ls6=0.75u
Xhold2 d2 d2 ven 0 a_s2 ck1c h2c bootsw wm=30u lm=0.6u nm=6 cbw=25.8u ws6=3u ls6=0.8u

* From all nodes at 0 V the bench took 40 clocks of each gear. Started near the running levels,
* 16 and 16 gave every gate drive within 0.3 mV of those 80 clocks, the currents into vout within
* 0.1 % (1.3 % low at ss_cold) and the held-off currents within 1.2 nA at tt and ff_hot, for
* about half the time. At the slow corners the held-off copies are still settling: hold4 read
* 21.4 against 16.9 nA at ss_hot and -7.2 against 0.5 nA at ss_cold.
.ic v(a_n1)={1.5*vdd} v(b_n1)={1.5*vdd} v(a_n2)=2.0 v(b_n2)=2.0
+ v(xcore.xa.ck1h)={vdd} v(xcore.xa.ck2h)={vdd} v(xcore.xb.ck1h)={vdd} v(xcore.xb.ck2h)={vdd}
+ v(xcore.xa.xm1.a)={vdd} v(xcore.xa.xm2.a)={vdd} v(xcore.xa.xm3.a)={vdd} v(xcore.xa.xm4.a)={vdd}
+ v(xcore.xb.xm1.a)={vdd} v(xcore.xb.xm2.a)={vdd} v(xcore.xb.xm3.a)={vdd} v(xcore.xb.xm4.a)={vdd}
+ v(xcore.xa.vhh)={1.9*vdd} v(xcore.xb.vhh)={1.9*vdd}
+ v(xhold4.a)={vdd} v(xhold4.b)=0 v(xhold2.a)={vdd} v(xhold2.b)=0
* Steps are held to 0.2 ns: started this way, the run at ss_hot stopped with "timestep too
* small" on the non-overlap block's pdb two clocks in.
.tran 0.5n {32*tclk} 0 0.2n uic
.meas tran m1_ae_v find v(m1ae) when v(a_p2)={vdd/2} fall=1 td={15*tclk}
.meas tran m1_de_v find v(m1de) when v(a_p2)={vdd/2} fall=1 td={15*tclk}
.meas tran m3_ae_v find v(m3ae) when v(a_p2)={vdd/2} fall=1 td={15*tclk}
.meas tran m3_de_v find v(m3de) when v(a_p2)={vdd/2} fall=1 td={15*tclk}
.meas tran m2_ae_v find v(m2ae) when v(a_p1)={vdd/2} fall=1 td={15*tclk}
.meas tran m2_de_v find v(m2de) when v(a_p1)={vdd/2} fall=1 td={15*tclk}
.meas tran m4_ae_v find v(m4ae) when v(a_p1)={vdd/2} fall=last
.meas tran m4_de_v find v(m4de) when v(a_p1)={vdd/2} fall=last
.meas tran m4_ckc_v find v(m4de) when v(ckc)={vdd/2} rise=last
.meas tran iout avg i(Vout) from={6*tclk} to={16*tclk}
.meas tran iout2x avg i(Vout) from={22*tclk} to={32*tclk}
.control
run
meas tran i4 avg i(Vd4) from=0.3u to=0.8u
meas tran i2 avg i(Vd2) from=1.1u to=1.6u
let hold4_na = -1e9*i4
let hold2_na = -1e9*i2
echo "hold4_na = $&hold4_na"
echo "hold2_na = $&hold2_na"
.endc
.end
