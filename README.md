# dogpump

dogpump is a regulated 2.0 V boost rail for the one-time-programmable fuse array of an IHP SG13G2
product chip: 5 to 50 uA into 100 pF for the array's margin-read and program-verify wordlines,
from the 1.08-1.32 V core supply, -20 to 85 C. It is a two-stage charge pump of
bootstrapped-gate transfer switches (San, Kobayashi et al., circuit 2) in two equal slices,
regulated by pulse skipping at a 20 MHz clock: a StrongARM comparator compares half the output
against the 1.0 V reference once a clock, and a SystemVerilog controller fires slice a on each low
sample and slice b with it while its strength state is set.

```
 clk (20 MHz) ──┬──────────────────────────────────────────┐
                v                                          v
 pd ──> ctrl.sv ──shot_a, shot_b──> nonoverlap ──p1, p2──> capdrv x4 ──> flying-cap bottoms
   │      ^   ├─ ready                 │  (per slice; window 4 ns after clk falls,  │
   │      │   └─ byp (16-clock hold)   │   dead time 1-2 ns, all released in pd)     │
   │      │                            └──p1b, p2b, ven──> pumpcore (2 slices) <─────┘
   │      │                                  each: vdd -M1- n1 -M2- n2 -M3- vout,
   │      └── cmp <── strongarm <── fb <── divider <── vout      3 bootsw, 1 boost2x
   │                    ^ vref_f <── refrc <── vref (1.0 V)        │
   └── pd: discharge (divider) ─────────── outstage: 150 pF reservoir, start-up bypass
```

| block | file | what it is |
|---|---|---|
| rail | netlist/dogpump.sp | wiring only; ports vdd vss clk vref pd vout ready |
| pump core | netlist/pumpcore.sp, pumpslice.sp, bootsw.sp, boost2x.sp | two slices; sg13_hv switches in isolated wells, cap_cmim 4 x 1 pF flying caps |
| non-overlap | netlist/nonoverlap.sp | clock buffer (stopped by pd), shot window, dead time, pd state, ven |
| cap driver | netlist/capdrv.sp | tapered driver for one flying-cap bottom |
| divider, reference filter | netlist/divider.sp, refrc.sp | rhigh 2:1 with MIM compensation and pd discharge; matched RC on vref |
| comparator | netlist/strongarm.sp | StrongARM with NAND SR latch, sg13_lv |
| output stage | netlist/outstage.sp | 150 pF reservoir (hv MOS and MIM), NMOS start-up bypass with a bootstrapped gate |
| controller | rtl/ctrl.sv (netlist/ctrl.sp runs it in ngspice through d_cosim) | falling-edge sampling, 16-clock start-up hold, strength state, ready |

## Results

All figures below come from one whole run, `bash .ci/run` (which calls `make test`: the
measurement tests, then `signoff run signoff/dogpump.toml`) on a clean clone of commit 6aace17
with an empty HOME, 8 cores: 10 min 54 s, 82.3 core-minutes of simulation. Its verdict was
**SIGNOFF OPEN**, exit 0: everything that failed stands in signoff/pending. Later commits change
only the documentation, the reasons in signoff/pending and a comment. Every row ran on the **schematic** core: the core is not
drawn yet, so the specification's "extracted core" rows (vout_mean, ripple, efficiency,
efficiency_typ) are judged on the schematic, as its table allows until the core is drawn. The
controller runs as RTL through d_cosim, so its cells are not yet counted in efficiency and
supply current.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| vout_mean, 5 uA | 1.92 to 2.08 V | 2.0056 | 2.0063 | 2.0047 | 2.0057 | met (schematic) |
| vout_mean, 50 uA | 1.92 to 2.08 V | 1.9996 | 1.9999 | 1.9982 | 1.9983 | met (schematic) |
| cmp_offset | -12 to 12 mV | -8.87 / +7.72 (mean -/+ 3 sigma, 50 samples) | - | - | - | met |
| ripple | at most 60 mV | 39.17 | 36.35 | 32.45 | 41.28 | met (schematic) |
| efficiency | at least 35 % | 43.43 | 49.04 | 47.38 | 38.02 | met (schematic) |
| efficiency_typ (stretch) | at least 45 % | 43.43 | - | - | - | missed, gates nothing (pending) |
| startup | at most 10 us | - | 4.409 | - | - | met |
| overstress | at most 3.3 V | 2.848 | 2.597 | 2.598 | 3.107 | met |
| supply_current | at most 360 uA | 191.8 | - | - | - | met |
| model_openloop | -5 to 5 % | - | - | - | - | not built yet (pending) |
| model_mean | 1.92 to 2.08 V | - | - | - | - | not built yet (pending) |
| r2_m1_gate_drive | at least 0.97 V | 1.187 | 1.062 | 1.065 | 1.310 | met |
| r2_m2_gate_drive | at least 0.97 V | 1.145 | 1.031 | 1.012 | 1.237 | met |
| r2_m3_gate_drive | at least 0.97 V | 1.109 | 0.994 | 0.986 | 1.224 | met |
| r4_ck2_low, r4_ck2b_low | at least 95 % | 98.83 | 99.06 | 98.68 | 98.55 | met |
| r4_ck2_high, r4_ck2b_high | at least 190 % | 193.7 | 194.0 | 193.8 | 193.4 | met |
| dead_time | 1 to 2 ns | 1.242 | 1.617 | 1.894 | 1.087 | met |
| window_delay | at least 4 ns | 4.626 | 5.406 | 6.782 | 4.397 | met |
| pd_state | at most 50 mV | 0.0006 | 0.0006 | 0.0007 | 0.0052 | met |
| lv_overstress | at most 1.45 V | 1.592 | 1.412 | 1.422 | 1.776 | missed (pending) |
| well_forward_bias | at least -0.3 V | -0.390 | -0.213 | -0.240 | -0.265 | missed (pending) |
| bypass_gap | at most 100 mV | 4.98 | 19.51 | 14.62 | 2.92 | met |
| logic_failures | at most 0 cases | 0 (one run: no corner bears on the RTL) | - | - | - | met |

Other figures of the same run, from the run folders' logs:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reg shots in 200 clocks, 50 uA / 5 uA | 180 / 21 | 252 / 27 | 262 / 29 | 137 / 17 |
| reg q_shot_pc (load charge a shot), 50 uA | 2.778 | 1.984 | 1.908 | 3.650 |
| reg idd_skip_ua (clocks with no shot), 50 uA | 10.09 | 8.40 | 9.34 | 13.59 |
| reg idd_ua, 5 uA | 30.54 | 26.93 | 28.78 | 35.96 |
| rail idd_pd_ua (power-down) | 0.303 | 0.173 | 0.508 | 0.867 |
| rail t_settle_us | 2.857 | 4.409 | 4.559 | 2.156 |

Efficiency and supply current are read from the supply charge and energy that the simulator
itself integrates (two 1 nF integrators in the reg deck). The first cut's figures came from a
trapezoid mean of the sampled supply current, which read about 0.8 % low at the bench's step
limit, so its efficiencies were about 0.5 to 0.9 points higher (doc/failures.md). Design targets
still open beside the rows: comparator current 5.8 uA against a 5 uA budget and its kickback
23 mV peak to peak (common-mode within 0.3 mV) against 6 mV; overstress 3.107 V at ff_hot
against the 3.1 V budget (the row is 3.3 V); efficiency 38.0 % at ff_hot against the 40 % design
target.

![rail at tt: start-up, load steps, power-down](doc/rail_typ.png)

The plot is benches/plot_rail.py on that run's rail bench at tt (`make typ` redraws it).

### Run time

Simulation time of the same run, as .ci/run prints it (one run is one ngspice process on one
core; the eight cores ran eight at a time):

| bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| boost2x | 4 | 0.5 | 0.15 |
| bootsw | 4 | 2.5 | 0.65 |
| nonoverlap | 4 | 3.4 | 0.93 |
| offset | 50 | 5.7 | 0.16 |
| rail | 4 | 20.6 | 5.35 |
| reg | 8 | 31.5 | 4.83 |
| ripple | 4 | 18.1 | 4.65 |
| all | 78 | 82.3 | |

On two cores this is about 41 minutes of simulation, within CI's 120. The simulator runs with
gear integration, reltol 1e-3 and `set xtrtol=7`, which keeps the default trtol that the
controller's XSPICE devices would otherwise cut to 1 for the whole circuit. A regulation run at
50 uA still takes 4.4-4.8 minutes against the 3 minutes that the plan gives it (pending:
runtime, with the attempts).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with d_cosim, Icarus Verilog, the IHP
SG13G2 kit under PDK_ROOT, and `signoff` on PATH):

    make typ     # the whole rail at typical: start-up from 0 V, load steps 5/50 uA, power-down; writes doc/rail_typ.png
    make test    # what CI runs: the measurement tests, the whole signoff run, then the pending list; fails on SIGNOFF FAIL or ERROR

Other targets:

| target | what it does |
|---|---|
| `make measure-tests` | the tests of the project's own measurement scripts (rawfile.py, rail_post.py, reg_post.py) on synthetic raw files |
| `make corners` | every bench at each corner (tt, ss_cold, ss_hot, ff_hot), then the comparator's 50-sample mismatch run |
| `make core` | not built yet: will draw the core in Magic and run `signoff run` |
| `make vi` | not built yet: the open-loop output against load |
| `make model` | not built yet: fits the model and prints its agreement with the transistors |

Each target stops with a clear message if PDK_ROOT or a tool is missing, and installs the Python
packages it imports (numpy, matplotlib) when they are absent.

## Sign-off

The project needs `signoff`, the sign-off tool on PATH (`signoff help`). `make test` runs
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
| reg | benches/reg.sp (+ regfixture.inc, reg_post.py) | vout_mean_v, eff_pct, idd_ua over 200 clocks after 40 from a pre-charged output (supply charge and energy from integrators); shots, q_shot_pc, idd_skip_ua |
| ripple | benches/ripple.sp | ripple_mv with a 50 mV, 1 MHz, 1 ns-edge square wave on vdd |
| rail | benches/rail.sp (+ rail_post.py) | from all nodes at 0 V: enable at 0.2 us with 50 uA, 5 uA from 10.2 us, 50 uA from 12.2 us, power-down at 14.2 us, end at 16.7 us. t_settle_us, vmax_v (every terminal pair of every device, bulk and wells, every time point), lv_vmax_v, well_min_v, byp_gap_mv, idd_pd_ua |
| offset | benches/offset.sp | offset_mv, one mismatch sample with the rail's source impedances on both inputs (50 fixed seeds) |
| bootsw | benches/bootsw.sp | gate drive A - E and D - E of M1-M3 at the end of transfer; iout open loop at 2.0 V |
| boost2x | benches/boost2x.sp | 2vdd clock levels after 20 clocks from 0 V |
| nonoverlap | benches/nonoverlap.sp | dead time, window delay, pd state |
| logic | tests/run_logic.sh, tests/ctrl_tb.sv, tests/cases/ | failures of the controller's self-checking testbench |

## Verification

Besides signoff's checks, tests/test_measure.py tests the project's own measurements
(benches/rawfile.py, rail_post.py, reg_post.py) on synthetic raw files with known answers: a
planted terminal pair over 3.3 V found and named, wells below the substrate, a settle time,
unequal values in both orders wherever a worst is picked, an extracted-style netlist with plain C
and R elements inside a block, the skip-only current at two scales, and missing, truncated and
garbled raw files, which must fail. They run first in `make test`.

The specification asks for two kit rules (LU.b, the substrate ties within 20 um of N+ outside a
well, and the wide-metal spacing) to be measured in a script of the project's own. Both are part
of the kit's KLayout decks that signoff's drc runs (the main deck and the maximal deck), and the
project writes no check that signoff makes, so that script is not written. No layout exists yet
for either deck to run on.

## Documentation

doc/design_review.rst lists every design-review finding with its failing case, severity, fix and
the test or run that covers it; doc/failures.md keeps each design failure met on the way.
