dogpump rail: start-up from 0 V, load steps, power-down
* Every node starts at 0 V (uic) with the supply up; pd falls at 0.2 us with 50 uA drawn
* (a sink with a compliance knee near 0 V). At 10.2 us the load steps to 5 uA, at 14.2 us
* back to 50 uA, and at 18.2 us pd rises: the clock stops and the output is discharged.
* Figures (rail_post.py, from rail.raw): t_settle_us (pd's fall until vout enters 1.92-2.08 V
* for good, before the first load step), vmax_v (largest voltage between any two terminals
* of any device, bulk and wells included, every time point), lv_vmax_v (the same over the
* thin-oxide devices), well_min_v (lowest well or tub node: forward bias into the substrate),
* byp_gap_mv (vdd - vout as the start-up hold ends), idd_pd_ua (supply current in power-down).
.include ../netlist/dogpump.sp
.include ../netlist/ctrl.sp
.param tclk=50n
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vref vref 0 1.0
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 18.2u 0 18.2002u {vdd})
Xdut vdd 0 clk vref pd vout ready dogpump
Cload vout 0 100p
* load in uA as a node voltage: 50, 5 from 10.2 us, 50 from 14.2 us
Vil il 0 pwl(0 50 10.2u 50 10.21u 5 14.2u 5 14.21u 50)
Bload vout 0 I=1e-6*v(il)*tanh(max(v(vout),0)/0.05)
* The 1.0 V reference is up long before enable: its filter inside the rail (0.5 Mohm, 4 pF)
* is settled through a switch that opens as pd falls; every other node starts at 0 V.
Vrs rs 0 pwl(0 1 0.2u 1 {0.2u+1n} 0)
Sref vref xdut.vref_f rs 0 swref
.model swref sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
.tran 0.5n 21.2u uic
.control
set filetype=binary
run
write rail.raw all
.endc
.end
