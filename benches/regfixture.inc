* regfixture: the rail in regulation, shared by the reg and ripple decks (included after the
* deck's own supply source Vdd, which feeds vdds).
* Timing: pd released at 0.1 us; the bench holds vout at 2.0 V through a switch (the
* pre-charged output) until trel, past the controller's 16-clock start-up hold; then 20 clocks
* settle and 200 clocks are measured (t0 to t1).
.include ../netlist/dogpump.sp
.include ../netlist/ctrl.sp
.param iload=50u
.param tclk=50n trel={0.1u + 20*tclk} t0={trel + 20*tclk} t1={t0 + 200*tclk}
* supply: the chip's core grid, 1 ohm from the source to the rail's pins with 200 pF of the
* grid's decoupling there; v(vdd) is the pin
Rgrid vdds vdd 1
Cgrid vdd 0 200p
* clock: a core clock buffer's output, 200 ohm, 0.2 ns edges
Vclk clkd 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clkd clk 200
Vref vref 0 1.0
Vpd pd 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0)
Xdut vdd 0 clk vref pd vout ready dogpump
* 100 pF load and the load current, with a compliance knee near 0 V
Cload vout 0 100p
Vil vout vil 0
Bload vil 0 I={iload}*tanh(max(v(vil),0)/0.05)
* pre-charge: 2.0 V through a 10 ohm switch, opened at trel
Vpre pre 0 2.0
Vrel rel 0 pwl(0 1 {trel} 1 {trel+1n} 0)
Spre vout pre rel 0 swpre
.model swpre sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
* The 1.0 V reference is up long before enable: its filters inside the rail (0.5 Mohm and 4 pF
* before the comparator, 1.55 Mohm and 1.06 pF in the supply comparison)
* are settled through switches that open as pd falls.
Vrs rs 0 pwl(0 1 0.1u 1 {0.1u+1n} 0)
Sref vref xdut.vref_f rs 0 swref
Ssup vref xdut.xsup.vrf rs 0 swref
.model swref sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
* The divider's string is held at its shares of the pre-charged 2.0 V until pd falls, as the
* output of a rail that has run for a while would be. From 0 V the compensated string left fb
* 15 mV low at ss_cold, settling over about 3 us, which moved the trip through the window.
* Every other node starts at 0 V.
Vdiv1 div1 0 1.75
Vdiv2 div2 0 1.5
Vdiv3 div3 0 1.25
Vdiv4 div4 0 1.0
Vdiv5 div5 0 0.75
Vdiv6 div6 0 0.5
Vdiv7 div7 0 0.25
Sdiv1 xdut.xdiv.nt1 div1 rs 0 swdiv
Sdiv2 xdut.xdiv.nt2 div2 rs 0 swdiv
Sdiv3 xdut.xdiv.nt3 div3 rs 0 swdiv
Sdiv4 xdut.fb div4 rs 0 swdiv
Sdiv5 xdut.xdiv.nb1 div5 rs 0 swdiv
Sdiv6 xdut.xdiv.nb2 div6 rs 0 swdiv
Sdiv7 xdut.xdiv.nb3 div7 rs 0 swdiv
.model swdiv sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
* The step is held to 0.2 ns. A longer step across the comparator's regeneration can leave
* Newton with an iterate far outside the rails, and ngspice then stops with "timestep too small"
* (doc/failures.md).
.tran 0.5n {t1} 0 0.2n uic
