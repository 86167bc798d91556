* ctrl: the regulation controller, rtl/ctrl.sv, run by Icarus inside ngspice (XSPICE d_cosim).
* Ports: vdd vss, clk (20 MHz), pd, cmp (1 = fb below vref) in; shot_a shot_b ready byp out.
* Needs the compiled model build/ctrl.vvp (a build product, never committed):
*   make -C . build/ctrl.vvp    i.e.  iverilog -g2012 -o build/ctrl.vvp -s ctrl rtl/ctrl.sv
* $ROOT is the project root: signoff puts it in, in .included files too, and links the file
* into the run folder (ngspice lowers the case of a path in sim_args).
* Uses the global parameter vdd (signoff sets it; a deck run by hand sets its own).

.subckt ctrl vdd vss clk pd cmp shot_a shot_b ready byp

* inputs: threshold at vdd/2 above vss, 0.1 ns for the cells' input stage
* With 10 ps, three rail and regulation runs stopped with "timestep too small" 1-2 ns after
* a rising clock edge, as the comparator decided; the same drive replayed without XSPICE ran
* through, and with 0.1 ns every run did.
aadc [%vd(clk vss) %vd(pd vss) %vd(cmp vss)] [dclk dpd dcmp] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* the controller: one input vector [clk pd cmp], one output vector in the module's port order;
* delay 3 ns stands for the cells' clock-to-output (and pd-to-output) delay: the limit that the
* controller's flow will hold at the slow corner (second review, case 2)
* (the analog side opens delivery 4 ns after the falling edge)
actrl [dclk dpd dcmp] [dshot_a dshot_b dready dbyp] ctrl_vlog
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=3n

* outputs: 0 to vdd, 0.2 ns edges, as the cells' output stage would give into a small load
adac [dshot_a dshot_b dready dbyp] [shot_a shot_b ready byp] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n

.ends ctrl
