dogpump model controller: the controller's kit cells, supply current in regulation
* As the ctrlpower bench drives them, cut to one period of its comparator pattern after ready.
* pd falls at 20 ns and the clock runs from 25 ns; falling edge n is at 50 ns + (n - 1) tclk.
* Edges 1-2 release the synchroniser, 3-18 are the hold, ready follows at edge 27, and edges
* 29-40 are the measured regulation clocks. The script includes netlist/ctrl_cells.sp and the
* kit's standard-cell netlist.
.param tclk=50n tc0=25n trel=20n
* gear of the rail's run: sup = 0 regulates in 3x, sup = 1 in 2x from the edge where ready rises
.param sup=0
.param tend={tc0 + 40*tclk + 5n}

* the operating point is taken with pd asserted, which resets every flop
Vdd vdd 0 {vdd}
Vpd pds 0 pwl(0 {vdd} {trel} {vdd} {trel + 0.2n} 0)
Rpd pds pd 1k

* clock: the rail's ckc buffer, about 2 kohm
Vclk clks 0 pulse(0 {vdd} {tc0} 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Rclk clks clk 2k

* cmp pattern of the ctrlpower bench: 1 0 0 1 1 1 0 1 0 0 1 1 every 12 clocks, changing 3 ns
* after the rising edge, through the comparator's latch output. With sup = 1 the runs of
* three lows are cut to two (0 0 0 1 1 0 0 1 0 0 1 1), because a third low in 2x shifts up.
.param lowrun={3 - sup}
Vcmpa cmp1 0 pulse(0 {vdd} {tc0 + 3n + 3*tclk} 0.2n 0.2n {lowrun*tclk - 0.2n} {12*tclk} 4)
Vcmpb cmp2 cmp1 pulse(0 {vdd} {tc0 + 3n + 7*tclk} 0.2n 0.2n {tclk - 0.2n} {12*tclk} 4)
Vcmpc cmp3 cmp2 pulse(0 {vdd} {tc0 + 3n + 10*tclk} 0.2n 0.2n {lowrun*tclk - 0.2n} {12*tclk} 4)
Rcmp cmp3 cmp 5k

* supply comparison, held
Vsup sups 0 {sup*vdd}
Rsup sups sup 5k

Xdut vdd 0 clk pd cmp sup shot_a shot_b ready byp gear ctrl_cells
Csa shot_a 0 5f
Csb shot_b 0 5f
Crdy ready 0 5f
Cbyp byp 0 5f
Cgear gear 0 5f

* supply charge, and the charge that the clock pin takes from its buffer
Bqdd 0 qdd I=-i(Vdd)
Cqdd qdd 0 10p
Bqclk 0 qclk I=max(-i(Vclk), 0)
Cqclk qclk 0 10p
.ic v(qdd)=0 v(qclk)=0

* steps of up to 1 ns: two thirds of the time points of the 0.5 ns default, and the cells'
* current within 25 nA of it at tt and at ff_hot in 2x
.tran 0.5n {tend} 0 1n
.control
save v(qdd) v(qclk) v(ready) v(byp) v(gear) v(clk)
run
write controller.raw v(qdd) v(qclk) v(ready) v(byp) v(gear) v(clk)
.endc
.end
