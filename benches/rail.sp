dogpump rail: start-up from 0 V, load and supply steps through both gears, a pd pulse, power-down
.include ../netlist/dogpump.sp
.include ../netlist/ctrl.sp
.param tclk=50n
* supply: the chip's core grid, 1 ohm from the source to the rail's pins with 200 pF of the
* grid's decoupling there; v(vdd) is the pin. The corner's vdd, then 1.32 V from 5.0 us (2x at
* every corner) and 1.08 V from 9.5 us (3x), in 0.5 us ramps.
Vdd vdds 0 pwl(0 {vdd} 5u {vdd} 5.5u 1.32 9.5u 1.32 10u 1.08)
Rgrid vdds vdd 1
Cgrid vdd 0 200p
* clock: a core clock buffer's output, 200 ohm, 0.2 ns edges
Vclk clkd 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clkd clk 200
Vref vref 0 1.0

* enable at 0.2 us, a 60 ns pd pulse in regulation in 2x at 7.6 us, power-down at 11.0 us.
* pd is the chip's logic level, so it follows the supply where it is high.
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 7.6u 0 7.6002u 1.32 7.66u 1.32 7.6602u 0 11u 0 11.0002u 1.08)
Xdut vdd 0 clk vref pd vout ready dogpump
Cload vout 0 100p

* load in uA as a node voltage: 50, then 5 from 4.2 us and 50 from 4.6 us at the corner's
* supply, 5 from 6.3 us and 50 from 7.0 us at 1.32 V in 2x; a compliance knee near 0 V keeps
* it from pulling vout negative
Vil il 0 pwl(0 50 4.2u 50 4.21u 5 4.6u 5 4.61u 50 6.3u 50 6.31u 5 7u 5 7.01u 50)
Bload vout 0 I=1e-6*v(il)*tanh(max(v(vout),0)/0.05)

* The 1.0 V reference is up long before enable: its filters inside the rail (0.5 Mohm and 4 pF
* before the comparator, 1.55 Mohm and 1.06 pF in the supply comparison)
* are settled through switches that open as pd falls. Every other node starts at 0 V.
Vrs rs 0 pwl(0 1 0.2u 1 {0.2u+1n} 0)
Sref vref xdut.vref_f rs 0 swref
Ssup vref xdut.xsup.vrf rs 0 swref
.model swref sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* step held to 0.2 ns across the comparator's regeneration (doc/failures.md)
.tran 0.5n 13u 0 0.2n uic
.control
set filetype=binary
run
write rail.raw all
.endc
.end
