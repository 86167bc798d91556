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

RESULTS_TABLE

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
