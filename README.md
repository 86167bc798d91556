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

All figures below come from one whole run, `bash .ci/run` (which calls `make test`, that is
`signoff run signoff/dogpump.toml`) on a clean clone of commit b4387a2, 8 cores, 18 min 36 s.
Every row ran on the **schematic** core: the core is not drawn yet, so the specification's
"extracted core" rows (vout_mean, ripple, efficiency, efficiency_typ) are judged on the
schematic, as its table allows until the core is drawn. The controller runs as RTL through
d_cosim, so its cells are not yet counted in efficiency and supply current.

That run's verdict was **SIGNOFF FAIL**: besides the rows on the pending list, ngspice stopped
with "timestep too small" in four of the 30 transistor runs (reg at ff_hot 50 uA and ss_hot 5 uA,
rail at ss_cold), so those rows had no value there. The next commit (254c71f) changes only the
simulator tolerances for this (reltol 5e-4, itl4 100; see docs/failures.md); its whole run
(`bash .ci/run` on a clean clone of 254c71f, 22 min 59 s on 8 cores) ended **SIGNOFF OPEN**,
exit 0, with no stopped run: everything that failed there is on the pending list (lv_overstress
1.811 V at ff_hot, well_forward_bias -0.389 V at tt, the two model rows). The per-corner figures
below are still those of the b4387a2 run. In separate single-bench runs on the first cut
(`signoff sim signoff/dogpump.toml BENCH --corner C`), reg at ff_hot 50 uA gave 1.999 V and
38.2 %, and the rail at ss_cold gave a start-up of 4.41 us, overstress 2.60 V, bypass gap 19.5 mV.

Rows as signoff judged them in that run (a "-" is a corner the row does not name, or a row with
a stopped run at some corner, which signoff then leaves without a value):

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| vout_mean | 1.92 to 2.08 V | - | - | - | - | not built yet (pending) |
| cmp_offset | -12 to 12 mV | -8.867 / 7.718 (mean -3/+3 sigma, 50 samples) | - | - | - | met |
| ripple | at most 60 mV | 37.43 | 37.73 | 33.87 | 39.28 | met |
| efficiency | at least 35 % | - | - | - | - | not built yet (pending) |
| efficiency_typ | at least 45 % | 44.34 (missed) | - | - | - | stretch: missed (pending) |
| startup | at most 10 us | - | - | - | - | not built yet (pending) |
| overstress | at most 3.3 V | - | - | - | - | not built yet (pending) |
| supply_current | at most 360 uA | 188 | - | - | - | met |
| model_openloop | -5 to 5 % | - | - | - | - | not built yet (pending) |
| model_mean | 1.92 to 2.08 V | - | - | - | - | not built yet (pending) |
| r2_m1_gate_drive | at least 0.97 V | 1.187 | 1.062 | 1.065 | 1.31 | met |
| r2_m2_gate_drive | at least 0.97 V | 1.145 | 1.031 | 1.012 | 1.236 | met |
| r2_m3_gate_drive | at least 0.97 V | 1.109 | 0.9944 | 0.9863 | 1.224 | met |
| r4_ck2_low | at least 95 % | 98.83 | 99.06 | 98.68 | 98.55 | met |
| r4_ck2_high | at least 190 % | 193.7 | 194 | 193.8 | 193.4 | met |
| r4_ck2b_low | at least 95 % | 98.83 | 99.06 | 98.68 | 98.55 | met |
| r4_ck2b_high | at least 190 % | 193.7 | 194 | 193.8 | 193.4 | met |
| dead_time | 1 to 2 ns | 1.242 | 1.617 | 1.894 | 1.087 | met |
| window_delay | at least 4 ns | 4.626 | 5.406 | 6.782 | 4.397 | met |
| pd_state | at most 50 mV | 0.0005785 | 0.0006269 | 0.0007221 | 0.005242 | met |
| lv_overstress | at most 1.45 V | - | - | - | - | not built yet (pending) |
| well_forward_bias | at least -0.3 V | - | - | - | - | not built yet (pending) |
| bypass_gap | at most 100 mV | - | - | - | - | not built yet (pending) |
| logic_failures | at most 0 cases | 0 | 0 | 0 | 0 | met |

Figures of each transistor run of the same CI run (from the run folders' logs):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reg vout_mean_v, 50u | 2 | 2 | 1.998 | stopped (timestep too small) |
| reg eff_pct, 50u | 44.34 | 49.15 | 47.56 | stopped (timestep too small) |
| reg idd_ua, 50u | 188 | 188.4 | 194.5 | stopped (timestep too small) |
| reg q_shot_pc, 50u | 2.809 | 1.984 | 1.908 | stopped (timestep too small) |
| reg idd_skip_ua, 50u | 9.765 | 8.203 | 9.138 | stopped (timestep too small) |
| reg vout_mean_v, 5u | 2.006 | 2.006 | stopped (timestep too small) | 2.006 |
| reg eff_pct, 5u | 27.72 | 34.7 | stopped (timestep too small) | 21.46 |
| reg idd_ua, 5u | 30.15 | 26.77 | stopped (timestep too small) | 35.41 |
| reg q_shot_pc, 5u | 2.381 | 1.852 | stopped (timestep too small) | 2.941 |
| reg idd_skip_ua, 5u | 9.144 | 7.51 | stopped (timestep too small) | 12.76 |
| rail t_settle_us | 2.857 | stopped (timestep too small) | 4.51 | 2.156 |
| rail vmax_v | 2.846 | stopped (timestep too small) | 2.597 | 3.105 |
| rail lv_vmax_v | 1.625 | stopped (timestep too small) | 1.451 | 1.809 |
| rail well_min_v | -0.3886 | stopped (timestep too small) | -0.2389 | -0.2646 |
| rail byp_gap_mv | 4.968 | stopped (timestep too small) | 14.58 | 2.92 |
| rail idd_pd_ua | 0.2265 | stopped (timestep too small) | 0.3233 | 0.7788 |

Status "pending" rows stand in signoff/pending with their reasons, best figures and attempts.
Design targets still open beside the rows: comparator current 5.8 uA against a 5 uA budget and
its kickback 23 mV peak to peak (common-mode within 0.3 mV) against 6 mV; overstress 3.105 V at
ff_hot against the 3.1 V budget (the row is 3.3 V).

![rail at tt: start-up, load steps, power-down](docs/rail_typ.png)

The plot is benches/plot_rail.py on that run's rail bench at tt (`make typ` redraws it).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with d_cosim, Icarus Verilog, the IHP
SG13G2 kit under PDK_ROOT, and `signoff` on PATH):

    make typ     # the whole rail at typical: start-up from 0 V, load steps 5/50 uA, power-down; writes docs/rail_typ.png
    make test    # what CI runs: the whole signoff run, then the pending list; fails on SIGNOFF FAIL or ERROR

Other targets:

| target | what it does |
|---|---|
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
| reg | benches/reg.sp (+ regfixture.inc, reg_post.py) | vout_mean_v, eff_pct, idd_ua over 200 clocks after 40 from a pre-charged output; shots, q_shot_pc, idd_skip_ua |
| ripple | benches/ripple.sp | ripple_mv with a 50 mV, 1 MHz, 1 ns-edge square wave on vdd |
| rail | benches/rail.sp (+ rail_post.py) | t_settle_us, vmax_v (every terminal pair of every device, bulk and wells, every time point), lv_vmax_v, well_min_v, byp_gap_mv, idd_pd_ua |
| offset | benches/offset.sp | offset_mv, one mismatch sample with the rail's source impedances on both inputs (50 fixed seeds) |
| bootsw | benches/bootsw.sp | gate drive A - E and D - E of M1-M3 at the end of transfer; iout open loop at 2.0 V |
| boost2x | benches/boost2x.sp | 2vdd clock levels after 20 clocks from 0 V |
| nonoverlap | benches/nonoverlap.sp | dead time, window delay, pd state |
| logic | tests/run_logic.sh, tests/ctrl_tb.sv, tests/cases/ | failures of the controller's self-checking testbench |

docs/review.md lists every design-review finding with the run that covers it; docs/failures.md
keeps each design failure met on the way.
