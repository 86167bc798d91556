dogpump model openloop: pump core, cap drivers and phases with vout held by a source
* Characterisation only: at the fast corner vout is forced past 3 V.
.param vout=2.0 shots=1 nclk=12 tclk=50n

* supply: the core grid, 1 ohm and 200 pF as in the regulation benches
Vdd vdds 0 {vdd}
Rgrid vdds vdd 1
Cgrid vdd 0 200p

* clock: a core clock buffer's output, 200 ohm, 0.2 ns edges
Vclk clkd 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clkd clk 200
Vpd pd 0 0
Vshot shot 0 {shots*vdd}

* the rail's phases, drivers and core
* gear held at 3x
Vgear gear 0 0
Xno vdd 0 clk pd shot shot ven ckc a_p1 a_p1b a_p2 a_p2b b_p1 b_p1b b_p2 b_p2b
+ gear a_q2 a_s2 a_s2b a_s4 a_s4b b_q2 b_s2 b_s2b b_s4 b_s4b nonoverlap
Xda1 vdd 0 a_p2b a_b1 capdrv wn=3u
Xda2 vdd 0 a_q2 a_b2 capdrv
Xdb1 vdd 0 b_p2b b_b1 capdrv wn=3u
Xdb2 vdd 0 b_q2 b_b2 capdrv
Xcore vdd 0 ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2 a_n1 a_n2 b_n1 b_n2
+ a_s2 a_s2b a_s4 a_s4b b_s2 b_s2b b_s4 b_s4b pumpcore

* tub junctions and wire loads, as the rail carries them
Ctuban1 a_n1 0 63.4f
Ctuban2 a_n2 0 31.7f
Ctubbn1 b_n1 0 63.4f
Ctubbn2 b_n2 0 31.7f
Ctubvdd vdd 0 93.6f
Ctubven ven 0 117.1f
Cwap1b a_p1b 0 15f
Cwap2b a_p2b 0 15f
Cwbp1b b_p1b 0 15f
Cwbp2b b_p2b 0 15f
Cwven ven 0 15f
Cwab1 a_b1 0 10f
Cwab2 a_b2 0 10f
Cwbb1 b_b1 0 10f
Cwbb2 b_b2 0 10f
Cwckc ckc 0 10f

Vout vout 0 {vout}

* supply charge and output charge, integrated by the simulator
Bqdd 0 qdd I=-i(Vdd)
Cqdd qdd 0 1n
Bqout 0 qout I=i(Vout)
Cqout qout 0 1n

* charge that S3 carries from the bootstrap bottoms of slice a's M2 and M3 to vss. Every charge
* that S6 takes from the switch's input leaves through S3, and the switch's own current never
* passes there. The script puts the 0 V probes into the core's netlist.
Bqb2 0 qb2 I=i(v.xcore.xa.vs3m2)
Cqb2 qb2 0 1n
Bqb3 0 qb3 I=i(v.xcore.xa.vs3m3)
Cqb3 qb3 0 1n

* Top plates, bootstrap nodes, 2vdd clocks and the held-off gates' vhh start near their running
* levels, so that a few clocks settle; from 0 V the 2vdd generators alone take up to 20 clocks.
.ic v(vdd)={vdd} v(ven)={vdd} v(a_n1)={1.5*vdd} v(b_n1)={1.5*vdd} v(a_n2)={vout} v(b_n2)={vout}
+ v(xcore.xa.ck1h)={vdd} v(xcore.xa.ck2h)={vdd} v(xcore.xb.ck1h)={vdd} v(xcore.xb.ck2h)={vdd}
+ v(xcore.xa.xm1.a)={vdd} v(xcore.xa.xm2.a)={vdd} v(xcore.xa.xm3.a)={vdd} v(xcore.xa.xm4.a)={vdd}
+ v(xcore.xb.xm1.a)={vdd} v(xcore.xb.xm2.a)={vdd} v(xcore.xb.xm3.a)={vdd} v(xcore.xb.xm4.a)={vdd}
+ v(xcore.xa.vhh)={1.9*vdd} v(xcore.xb.vhh)={1.9*vdd}
+ v(qdd)=0 v(qout)=0 v(qb2)=0 v(qb3)=0
* step held to 0.2 ns, as in the rail's runs: from 0.5 ns the run stopped with "timestep too
* small" at ss_cold once the gear's gates were in the non-overlap block
.tran 0.5n {nclk*tclk} 0 0.2n uic
.control
save v(qdd) v(qout) v(qb2) v(qb3) v(vdd) v(a_p1) v(a_p2) v(a_b1) v(a_b2) v(a_n1) v(a_n2) v(xcore.xa.xm1.a) v(xcore.xa.xm2.a) v(xcore.xa.xm3.a)
run
write openloop.raw v(qdd) v(qout) v(qb2) v(qb3) v(vdd) v(a_p1) v(a_p2) v(a_b1) v(a_b2) v(a_n1) v(a_n2) v(xcore.xa.xm1.a) v(xcore.xa.xm2.a) v(xcore.xa.xm3.a)
.endc
.end
