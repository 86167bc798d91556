* ctrl: the regulation controller, rtl/ctrl.sv in Icarus through d_cosim
.subckt ctrl vdd vss clk pd cmp sup shot_a shot_b ready byp gear

* inputs: threshold at vdd/2 above vss, 0.1 ns for the cells' input stage
* With 10 ps, three rail and regulation runs stopped with "timestep too small" 1-2 ns after
* a rising clock edge, as the comparator decided; the same drive replayed without XSPICE ran
* through, and with 0.1 ns every run did.
aadc [%vd(clk vss) %vd(pd vss) %vd(cmp vss) %vd(sup vss)] [dclk dpd dcmp dsup] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* controller, ports in the module's order
* The 3 ns delay stands for the cells' clock-to-output delay at the slow corner, inside the 4 ns
* before the analog side opens delivery.
actrl [dclk dpd dcmp dsup] [dshot_a dshot_b dready dbyp dgear] ctrl_vlog
* build/ctrl.vvp is a build product (make build/ctrl.vvp). signoff puts in $ROOT and links the
* file into the run folder, because ngspice lowers the case of a path in sim_args.
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=3n

* outputs: 0 to vdd, 0.2 ns edges, as the cells' output stage would give into a small load
adac [dshot_a dshot_b dready dbyp dgear] [shot_a shot_b ready byp gear] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n

.ends ctrl
