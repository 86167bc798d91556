dogpump rail: start-up from 0 V, load steps, power-down
.include ../netlist/dogpump.sp
.include ../netlist/ctrl.sp
.param tclk=50n
* supply: the chip's core grid, 1 ohm from the source to the rail's pins with 200 pF of the
* grid's decoupling there; v(vdd) is the pin
Vdd vdds 0 {vdd}
Rgrid vdds vdd 1
Cgrid vdd 0 200p
* clock: a core clock buffer's output, 200 ohm, 0.2 ns edges
Vclk clkd 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clkd clk 200
Vref vref 0 1.0

* enable at 0.2 us, power-down at 14.2 us
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 14.2u 0 14.2002u {vdd})
Xdut vdd 0 clk vref pd vout ready dogpump
Cload vout 0 100p

* load in uA as a node voltage: 50, then 5 from 10.2 us, 50 from 12.2 us; a compliance knee
* near 0 V keeps it from pulling vout negative
Vil il 0 pwl(0 50 10.2u 50 10.21u 5 12.2u 5 12.21u 50)
Bload vout 0 I=1e-6*v(il)*tanh(max(v(vout),0)/0.05)

* The 1.0 V reference is up long before enable: its filter inside the rail (0.5 Mohm, 4 pF)
* is settled through a switch that opens as pd falls. Every other node starts at 0 V.
Vrs rs 0 pwl(0 1 0.2u 1 {0.2u+1n} 0)
Sref vref xdut.vref_f rs 0 swref
.model swref sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* step held to 0.2 ns across the comparator's regeneration (doc/failures.md)
.tran 0.5n 16.7u 0 0.2n uic
.control
set filetype=binary
run
write rail.raw all
.endc
.end
