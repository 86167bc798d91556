# yosys -c rtl/synth.tcl, from the project's root (make ctrl-cells)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(CTRL_BUILD)] ? $::env(CTRL_BUILD) : "build/ctrl"}]

yosys read_liberty -lib $lib
yosys read_slang -D SYNTHESIS rtl/ctrl.sv --top ctrl

yosys synth -top ctrl -flatten
yosys dfflibmap -liberty $lib
# dfflibmap gives every falling-edge flop its own clock inverter; merged, each clock net
# keeps one, which saves a clocked inverter a flop
yosys opt_merge
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys tee -o $out/synth_stat.txt stat -liberty $lib
yosys write_json $out/ctrl_cells.json
yosys write_verilog -noattr $out/ctrl_cells.v
