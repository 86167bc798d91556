* regfixture: the rail in regulation, shared by the reg and ripple decks (included after the
* deck's own supply source Vdd).
* Timing: pd released at 0.1 us; the bench holds vout at 2.0 V through a switch (the
* pre-charged output) until trel, past the controller's 16-clock start-up hold; then 40 clocks
* settle and 200 clocks are measured (t0 to t1).
.include ../netlist/dogpump.sp
.include ../netlist/ctrl.sp
.param iload=50u
.param tclk=50n trel={0.1u + 20*tclk} t0={trel + 40*tclk} t1={t0 + 200*tclk}
Vclk clk 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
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
.tran 0.5n {t1} uic
