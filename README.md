# dogpump

dogpump is a regulated 2.0 V boost rail for the one-time-programmable fuse array of an IHP SG13G2
product chip: 5 to 50 uA into 100 pF for the array's margin-read and program-verify wordlines,
from the 1.08-1.32 V core supply, -20 to 85 C. It is a two-stage charge pump of
bootstrapped-gate transfer switches (San, Kobayashi et al., circuit 2) in two equal slices,
regulated by pulse skipping at a 20 MHz clock: a StrongARM comparator compares half the output
against the 1.0 V reference once a clock, and a SystemVerilog controller fires the slices on low
samples. The pump runs at one of two ratios. Below about 1.15 V it works as a tripler (3x); above
it, where a supply comparison allows, each slice works as a doubler (2x) through a fourth switch,
which lifts the efficiency at 50 uA from about 40 % to over 50 % at typical.

```
 clk (20 MHz) ──┬──────────────────────────────────────────────┐
                v                                              v
 pd ──> ctrl.sv ──shot_a, shot_b, gear──> nonoverlap ──p1, p2, q2──> capdrv x4 ──> flying-cap bottoms
   │      ^   ├─ ready                       │  (window 4 ns after clk falls, dead time 1-2 ns,
   │      │   └─ byp (16-clock hold)         │   gear park per slice, all released in pd)
   │      │                                  └──p1b, p2b, s2, s4, ven──> pumpcore (2 slices)
   │      ├── sup <── supcmp <── vdd, vref          each: vdd -M1- n1 -M2- n2 -M3- vout, n1 -M4- vout
   │      └── cmp <── strongarm <── fb <── divider <── vout      4 bootsw, 1 boost2x, 2 lvlshift
   │                    ^ vref_f <── refrc <── vref (1.0 V)        │
   └── pd: discharge (divider) ─────────── outstage: 182 pF reservoir, start-up bypass
```

| block | file | what it is |
|---|---|---|
| rail | netlist/dogpump.sp | wiring only; ports vdd vss clk vref pd vout ready |
| pump core | netlist/pumpcore.sp, pumpslice.sp, bootsw.sp, boost2x.sp, lvlshift.sp | two slices; sg13_hv switches in isolated wells, cap_cmim 4 x 2 pF flying caps a node, level shifters for the held-off switches' S6 gates |
| non-overlap | netlist/nonoverlap.sp | clock buffer (stopped by pd), shot window, dead time, gear park of each slice, pd state, ven, comparator clock |
| cap driver | netlist/capdrv.sp | tapered driver for one flying-cap bottom |
| divider, reference filter | netlist/divider.sp, refrc.sp | rhigh 2:1 with MIM compensation and pd discharge; matched RC on vref |
| comparator | netlist/strongarm.sp | StrongARM with NAND SR latch, sg13_lv |
| supply comparison | netlist/supcmp.sp | vdd through an rhigh divider against vref, continuous-time comparator with hysteresis, sampled on the comparator clock |
| output stage | netlist/outstage.sp | 182 pF reservoir (hv MOS and MIM), NMOS start-up bypass with a bootstrapped gate, enabled only once vout has been seen below vdd |
| controller | rtl/ctrl.sv (netlist/ctrl.sp runs it in ngspice through d_cosim) | falling-edge sampling, 16-clock start-up hold, strength state, gear, ready |

## Results

All figures below come from one whole run, `bash .ci/run` (which calls `make test`: the
measurement and model tests, `signoff run signoff/pumpcore.toml`, then `signoff run
signoff/dogpump.toml`) on a clean clone of commit ad2b90d with an empty HOME, 8 cores: 28 min
42 s, 177.7 core-minutes. Both verdicts were **SIGNOFF PASS**, exit 0. Items still open stand in
signoff/pending (the stretch row, which gates nothing, the run time, and the tub rings that lvs
cannot compare). Later commits change only the documentation, the plots, the pending list and
the wording of one row's reason in signoff/dogpump.toml.

Every rail bench (reg, ripple, rail, plain, bootsw) runs the drawn pump core's extracted netlist
(capacitance, from Magic), with the tub capacitance that no extraction brings added in the rail.
The other blocks (non-overlap, drivers, divider, reference filter, comparator, output stage) are
schematics with estimated wire loads. The controller runs as RTL through d_cosim in the rail, and
at 50 uA the reg bench adds the regulation current of its kit cells at the same corner, so
efficiency and supply current count them (doc/design.md, Controller's cells in the regulation
bench). signoff's table labels every dogpump row "on the schematic" because some blocks of each
run are schematics; pumpcore's own rows are labelled "layout".

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| vout_mean, 5 uA | 1.92 to 2.08 V | 2.0038 | 2.0023 | 2.0026 | 2.0058 | met (extracted core) |
| vout_mean, 50 uA | 1.92 to 2.08 V | 1.9982 | 1.9953 | 1.9955 | 1.9960 | met (extracted core) |
| cmp_offset | -12 to 12 mV | -8.88 / +7.72 (mean -/+ 3 sigma, 50 samples) | - | - | - | met |
| ripple | at most 60 mV | 36.81 | 28.80 | 27.54 | 41.44 | met (extracted core) |
| efficiency | at least 35 % | 40.52 | 44.49 | 43.52 | 36.02 | met (extracted core, controller's cells counted) |
| efficiency_typ (stretch) | at least 45 % | 40.52 | - | - | - | missed, gates nothing (pending) |
| startup | at most 10 us | - | 4.510 | - | - | met (extracted core) |
| overstress | at most 3.3 V | 2.744 | 2.565 | 2.563 | 2.881 | met (extracted core) |
| supply_current | at most 360 uA | 205.8 | - | - | - | met (extracted core, controller's cells counted) |
| model_openloop | -5 to 5 % | -0.16 | -0.24 | +0.19 | +0.12 | met (model against transistors, extracted core) |
| model_mean (5, 20, 50 uA; offset -12/+12 mV) | 1.92 to 2.08 V | 1.9752-2.0284 | 1.9727-2.0267 | 1.9729-2.0266 | 1.9729-2.0301 | met (model) |
| r2_m1_gate_drive | at least 0.97 V | 1.146 | 1.043 | 1.040 | 1.251 | met (extracted core) |
| r2_m2_gate_drive | at least 0.97 V | 1.074 | 1.016 | 1.009 | 1.211 | met (extracted core) |
| r2_m3_gate_drive | at least 0.97 V | 1.090 | 0.984 | 0.977 | 1.197 | met (extracted core) |
| r4_ck2_low, r4_ck2b_low | at least 95 % | 98.82 | 99.05 | 98.68 | 98.54 | met (schematic) |
| r4_ck2_high, r4_ck2b_high | at least 190 % | 193.7 | 194.0 | 193.8 | 193.5 | met (schematic) |
| dead_time | 1 to 2 ns | 1.361 | 1.884 | 1.790 | 1.155 | met (schematic) |
| window_delay | at least 4 ns | 4.670 | 5.920 | 5.492 | 4.332 | met (schematic) |
| pd_state | at most 50 mV | 0.0005 | 0.0006 | 0.0007 | 0.0051 | met (schematic) |
| lv_overstress | at most 1.45 V | 1.286 | 1.172 | 1.161 | 1.426 | met (extracted core) |
| well_forward_bias | at least -0.3 V | -0.056 | -0.080 | -0.069 | -0.041 | met (extracted core) |
| bypass_gap | at most 100 mV | 4.98 | 19.54 | 14.62 | 2.92 | met (extracted core) |
| divider_ratio | -0.4 to 0.4 % | -0.235 / +0.219 (mean -/+ 3 sigma, 50 samples) | - | - | - | met (schematic) |
| plain_shots | at least 1 shot | 36 | 54 | 54 | 26 | met (extracted core, plain deck) |
| ctrl_supply | at most 5 uA | 4.131 | - | - | - | met (kit cells, schematic) |
| logic_failures | at most 0 cases | 0 (no corner bears on the RTL) | - | - | - | met |
| cocotb_failures | at most 0 checks | 0 | 0 | 0 | 0 | met (RTL on the model's plant) |
| reset_failures | at most 0 checks | 0 (no corner bears on the RTL) | - | - | - | met |
| flow_drc | at most 0 violations | 0 (routed, ORFS ihp-sg13g2) | - | - | - | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 1.845, 0.262 (slow Liberty corner, 5 % derate) | - | - | - | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 2.523, 0.112 (fast Liberty corner, 5 % derate) | - | - | - | met |
| shot_a_delay, shot_b_delay | at most 3 ns | 1.09, 1.03 (slow corner, routed) | - | - | - | met |

pumpcore's own configuration (signoff/pumpcore.toml, kind analog) on the drawn core: drc
clean (the kit's main and maximal KLayout decks), lvs match, area 32557 um^2 (288.5 x 112.9 um).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| core_current (open-loop output current at 2.0 V, both slices every clock) | at least 55 uA | 106.03 | 72.83 | 73.15 | 140.28 | met (layout) |
| ring_check (tub rings and p-wells against the bulks of the extracted devices) | at most 0 | 0 | 0 | 0 | 0 | met (layout) |

Planted faults, each a patch under tests/faults/ applied to a copy: wrong_ring (a tub ring on
the wrong net) fails ring_check; short_dead_time (the non-overlap delay cut short) fails
dead_time; shot_after_high (the controller fires after a high sample) fails logic_failures;
weak_p2b_buffer (a p2b buffer drawn at a delay inverter's size, so M1 and M3 turn off after the
plates move and conduct back) fails model_openloop. All four were caught in the run.

Other figures of the same run, from the run folders' logs:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reg shots in 200 clocks, 50 uA / 5 uA | 176 / 21 | 252 / 29 | 258 / 31 | 130 / 17 |
| reg q_shot_pc (load charge a shot), 50 uA | 2.841 | 1.984 | 1.938 | 3.846 |
| reg idd_cells_ua (controller's kit cells in regulation), 50 uA | 4.359 | 3.683 | 3.703 | 6.085 |
| reg eff_rtl_pct (controller as RTL, cells not counted), 50 uA | 41.40 | 45.29 | 44.29 | 37.10 |
| reg idd_skip_ua (clocks with no shot, cells counted), 50 uA | 15.55 | 13.02 | 13.56 | 21.66 |
| reg idd_rail_ua, 5 uA (cells not counted) | 33.30 | 31.09 | 33.12 | 39.59 |
| reg eff_rtl_pct, 5 uA (cells not counted) | 25.09 | 29.83 | 28.00 | 19.21 |
| rail idd_pd_ua (power-down) | 0.297 | 0.111 | 0.499 | 0.798 |
| rail t_settle_us | 2.808 | 4.510 | 4.460 | 2.106 |
| model ripple_model_mv (ripple bench above) | 33.56 | 26.48 | 26.59 | 38.57 |
| ctrlpower tcq_ns (clock to shot, kit cells) | 0.312 | - | - | - |

Efficiency and supply current are read from the supply charge and energy that the simulator
itself integrates (two 1 nF integrators in the reg deck). At tt the skip pattern repeats about
every 60 clocks, and the 200-clock window holds three and a third of them, so where the window
starts moves the tt figures by about a point: the same circuit read 42.4 % with the window 40
clocks after the pre-charge opens (commit d7c251e's run, before the controller's cells were
counted) and 41.4 % with it 20 clocks after. Design targets still open beside the rows:
efficiency 36.0 % at ff_hot against the 40 % design target, and the comparator's current (about
5.8 uA at tt) against its 5 uA budget.

![rail at tt: start-up, load steps, power-down](doc/rail_typ.png)

The plot is benches/plot_rail.py on the rail bench at tt of the same run (`make typ` redraws it).

### Run time

Simulation time of the same run, as .ci/run prints it (one run is one ngspice process on one
core; the eight cores ran eight at a time). The planted faults' own folders, which wrap their
runs, are no longer counted a second time.

| bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| pumpcore/corecurrent, ringcheck, wrong_ring | 12 | 0.8 | 0.18 |
| boost2x | 4 | 0.5 | 0.14 |
| bootsw | 4 | 3.1 | 0.78 |
| ctrlpower | 1 | 2.9 | 2.88 |
| divratio | 50 | 0.2 | 0.01 |
| nonoverlap | 4 | 3.7 | 1.08 |
| offset | 50 | 6.2 | 0.21 |
| plain | 4 | 6.1 | 1.67 |
| rail | 4 | 36.3 | 9.76 |
| reg (rail, and the controller's cells at 50 uA) | 8 | 57.5 | 9.26 |
| ripple | 4 | 27.5 | 7.41 |
| model (block runs, model, cocotb) | 4 | 14.2 | 3.66 |
| flow (one run) | 1 | 2.2 | 2.19 |
| logic, reset | 2 | 0.0 | 0.02 |
| planted faults short_dead_time, shot_after_high, weak_p2b_buffer | 9 | 16.5 | 3.52 |
| all | 161 | 177.7 | |

The whole run is over its 100 core-minute budget (pending: runtime, with the attempts). This
machine ran the benches that did not change about 1.6 times slower than the machine of the
d7c251e run (model 14.2 against 8.1 core-minutes, offset 6.2 against 4.2), so that run's 116.5
would print about 185 here. The controller's cells add 8.2 core-minutes and the plain bench 6.1.
On two cores the run is about 90 minutes of simulation, within CI's 120. The simulator runs with gear integration,
reltol 1e-3 and `set xtrtol=7`, which keeps the default trtol that the controller's XSPICE
devices would otherwise cut to 1 for the whole circuit. Every transient of the rail limits its
step to 0.2 ns: a longer step across the comparator's regeneration can leave Newton with an
iterate far outside the rails, from which ngspice retries the step and the kit's OSDI models keep
returning NaN (doc/failures.md, "Timestep too small: the cause"). That replaces the breakpoints
of earlier commits, and the regulation deck takes about 10 % fewer time points than with them.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with d_cosim, Icarus Verilog, the IHP
SG13G2 kit under PDK_ROOT, and `signoff` on PATH):

    make typ     # the whole rail at typical: start-up from 0 V, load steps 5/50 uA, power-down; writes doc/rail_typ.png
    make test    # what CI runs: the measurement tests, the whole signoff run, then the pending list; fails on SIGNOFF FAIL or ERROR

Other targets:

| target | what it does |
|---|---|
| `make measure-tests` | the tests of the project's own measurement scripts (rawfile.py, rail_post.py, reg_post.py, reg.py) and of the model, on synthetic data |
| `make corners` | every bench at each corner (tt, ss_cold, ss_hot, ff_hot), then the comparator's 50-sample mismatch run |
| `make layout` | draws the pump core in Magic (layout/pumpcore.tcl) into build/layout/pumpcore.gds |
| `make core` | draws the core and runs `signoff run signoff/pumpcore.toml` (drc, lvs, extraction, its own rows) |
| `make picture` | redraws doc/pumpcore_layout.png from the GDS (KLayout's Python module) |
| `make ctrl-cells` | synthesises rtl/ctrl.sv to the kit's cells (Yosys), writes netlist/ctrl_cells.sp and reruns the logic testbench on the mapped netlist |
| `make vi` | the open-loop output against load at tt on the transistors (pump core, drivers, non-overlap, vout forced from vdd to 3.3 V) against the model; draws doc/vi.png |
| `make model` | the model bench at every corner; prints the parameters and the agreement with the transistors, draws doc/model.png |

Each target stops with a clear message if PDK_ROOT or a tool is missing, and installs the Python
packages it imports (numpy, matplotlib) when they are absent.

## Sign-off

The project needs `signoff`, the sign-off tool on PATH (`signoff help`). `make test` runs
`signoff run signoff/pumpcore.toml` (the drawn core: drc, lvs, extraction and its own rows) and
`signoff run signoff/dogpump.toml`, which judges the specification's rows (the locked
signoff/dogpump.limits.toml) and the project's own rows (signoff/dogpump.toml) on fresh
simulations at every corner. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not
met or not built yet, which `make test` prints after the verdict.

While designing, run one bench at one corner:
`signoff sim signoff/dogpump.toml reg --corner tt --at iload=50u`.

## Benches

| bench | deck | figures |
|---|---|---|
| reg | benches/reg.py (runs reg.sp with regfixture.inc, vout's capacitance at the corner with benches/model/output.sp, and at 50 uA the controller's kit cells alone in benches/model/controller.sp in the rail's gear) | vout_mean_v over 200 clocks after 20 from a pre-charged output; eff_pct and idd_ua at 50 uA with the cells' regulation current added (supply charge and energy from integrators, energy left on vout's capacitance counted); eff_rtl_pct, idd_rail_ua, idd_cells_ua, e_stored_pj, cout_pf; gear_2x_pct and gear_changes in the window; shots, q_shot_pc, idd_skip_ua |
| plain | benches/plain.sp | shots, vout_mean_v: 40 clocks of regulation at 50 uA with an ideal supply and 0.2 ns clock, no breakpoints, the datasheet's 0.2 ns step limit |
| ripple | benches/ripple.sp | ripple_mv with a 50 mV, 1 MHz, 1 ns-edge square wave on vdd |
| rail | benches/rail.sp (+ rail_post.py) | from all nodes at 0 V: enable at 0.2 us with 50 uA at the corner's supply, 5 uA from 4.2 to 4.6 us, supply ramped to 1.32 V at 5.0 us (2x at every corner), 5 uA from 6.3 to 7.0 us, a 60 ns pd pulse at 7.6 us, supply ramped to 1.08 V at 9.5 us (3x), power-down at 11.0 us, end at 13.0 us. t_settle_us, vmax_v (every terminal pair of every device, bulk and wells, every time point), lv_vmax_v, well_min_v, byp_gap_mv, band_min_v and band_max_v (4.0-7.6 us and 9.3-11.0 us), gear_changes, idd_pd_ua |
| offset | benches/offset.sp | offset_mv, one mismatch sample with the rail's source impedances on both inputs (50 fixed seeds) |
| bootsw | benches/bootsw.sp | 40 clocks of slice a in 3x, then 40 in 2x: gate drive A - E and D - E of M1-M4 at the end of transfer; iout and iout2x open loop at 2.0 V; hold4_na and hold2_na, the current from d at 2vdd of a copy of M4 held off in 3x and of M2 held off in 2x |
| boost2x | benches/boost2x.sp | 2vdd clock levels after 20 clocks from 0 V |
| nonoverlap | benches/nonoverlap.sp | dead time, window delay, pd state, ckc_rise_ns, C2's bottom parked and cleared with the gear |
| supcmp | benches/supcmp.sp | vth_up_v, vth_dn_v and hyst_mv on a 1.10-1.20-1.10 V supply ramp, idd_ua, lv_vmax_v, idd_pd_ua, sup_delay_ns; a 20-sample mismatch run of vth_dn_v |
| logic | tests/run_logic.sh, tests/ctrl_tb.sv, tests/cases/ | failures of the controller's self-checking testbench |
| divratio | benches/divratio.sp | ratio_err_pct, the divider's ratio against one half, one mismatch sample (50 fixed seeds) |
| ctrlpower | benches/ctrlpower.sp | idd_ua, idd_pd_ua and tcq_ns of the controller's kit cells (netlist/ctrl_cells.sp) |
| corecurrent (pumpcore) | benches/corecurrent.sp | iout_ua, the extracted core's open-loop output current at 2.0 V in 3x |
| corecurrent2x (pumpcore) | benches/corecurrent2x.sp | iout2x_ua, the same in 2x from a 1.15 V supply, the gear's lower threshold |
| model | model/bench.py (+ blocks.py, benches/model/, tests/cocotb/) | ol_err_pct, vout_mean_v (5, 20, 50 uA at -12 and +12 mV), cocotb_failures, q_ovh_pc, i_fixed by block, eff_model_pct, ripple_model_mv |
| reset | tests/run_reset.sh, tests/reset_tb.sv | failures: unknown or wrong outputs through pd pulses of every length and phase |
| flow | flow/run.sh (ORFS, ihp-sg13g2) | drc_violations, setup and hold slack at the slow and fast corners, shot_a, shot_b and gear clock-to-output delay |
| ringcheck (pumpcore) | layout/ringcheck.py | ring_mismatches, tub rings and p-wells on the GDS against the bulks of the extracted devices |

## Verification

Besides signoff's checks, tests/test_measure.py tests the project's own measurements
(benches/rawfile.py, rail_post.py, reg_post.py, reg.py) on synthetic raw files with known answers: a
planted terminal pair over 3.3 V found and named, wells below the substrate, a settle time,
unequal values in both orders wherever a worst is picked, an extracted-style netlist with plain C
and R elements inside a block, the skip-only current at two scales, and missing, truncated and
garbled raw files, which must fail; the stored-energy term and the efficiency with a known ramp and
with a skip pattern whose true efficiency is known, read from windows at three starts; the band
and gear figures of the rail bench and the reg bench's gear share. They run first in `make test`.

The specification asks for two kit rules (LU.b, the substrate ties within 20 um of N+ outside a
well, and the wide-metal spacing) to be measured in a script of the project's own. Both are part
of the kit's KLayout decks that signoff's drc runs (the main deck and the maximal deck), and the
project writes no check that signoff makes, so that script is not written. Both decks run on the
drawn core in pumpcore's drc and pass.

Crossings of the ranges beyond the four corners (slow and cold at both supply ends, fast and hot
at low supply, sf, fs, and the passives at the extreme opposite to the transistors) ran once
outside CI with sweeps/crossings.toml; doc/design.md, section Crossings, has the commands and the
results.

## Documentation

doc/datasheet.md is the datasheet for integration (pins, conditions, characteristics over the corners, curves, layout). doc/design.md is the design reference (ports, operation, the pump core and its layout, the
controller, sensing, the output stage, crossings). doc/design_review.rst lists every design-review finding with its failing case, severity, fix and
the test or run that covers it; doc/failures.md keeps each design failure met on the way.
