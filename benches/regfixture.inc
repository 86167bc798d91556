* regfixture: the rail in regulation, shared by the reg and ripple decks (included after the
* deck's own supply source Vdd, which feeds vdds).
* Timing: pd released at 0.1 us; the bench holds vout at 2.0 V through a switch (the
* pre-charged output) until trel, past the controller's 16-clock start-up hold; then 40 clocks
* settle and 200 clocks are measured (t0 to t1).
.include ../netlist/dogpump.sp
.include ../netlist/ctrl.sp
.param iload=50u
.param tclk=50n trel={0.1u + 20*tclk} t0={trel + 40*tclk} t1={t0 + 200*tclk}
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
* The 1.0 V reference is up long before enable: its filter inside the rail (0.5 Mohm, 4 pF)
* is settled through a switch that opens as pd falls; every other node starts at 0 V.
Vrs rs 0 pwl(0 1 0.1u 1 {0.1u+1n} 0)
Sref vref xdut.vref_f rs 0 swref
.model swref sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
* time points where the circuit switches fast
* ngspice limits its step after each breakpoint, so a breakpoint every 0.25 ns from 4 to 8.5 ns
* after each falling clock edge (the window delay and the phases) and from 1 to 7 ns after each
* rising edge (the comparator's decision) keeps the step short while those nodes switch. Left to
* grow to 0.25-0.5 ns there, the step ended one run in three or more with "timestep too small".
* The decision window ran to 4 ns until a regulation run at ss_cold stopped 4.6 ns after an edge.
Vbp bp 0 pwl(0 0 4.00n 0 4.25n 0.001 4.50n 0 4.75n 0.001 5.00n 0 5.25n 0.001 5.50n 0 5.75n 0.001
+ 6.00n 0 6.25n 0.001 6.50n 0 6.75n 0.001 7.00n 0 7.25n 0.001 7.50n 0 7.75n 0.001 8.00n 0
+ 8.25n 0.001 8.50n 0 26.00n 0.001 26.25n 0 26.50n 0.001 26.75n 0 27.00n 0.001 27.25n 0
+ 27.50n 0.001 27.75n 0 28.00n 0.001 28.25n 0 28.50n 0.001 28.75n 0 29.00n 0.001 29.25n 0
+ 29.50n 0.001 29.75n 0 30.00n 0.001 30.25n 0 30.50n 0.001 30.75n 0 31.00n 0.001 31.25n 0
+ 31.50n 0.001 31.75n 0 32.00n 0.001 50n 0 r=0)
Rbp bp 0 1meg
.tran 0.5n {t1} uic
