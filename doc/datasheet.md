# dogpump datasheet

dogpump is a regulated 2.0 V rail for IHP SG13G2. It delivers 5 to 50 uA into 100 pF from the
1.08-1.32 V core supply, from -20 to 85 C, for the margin-read and program-verify wordlines of a
one-time-programmable fuse array. Two equal slices of a two-stage charge pump with
bootstrapped-gate transfer switches (San, Kobayashi et al., circuit 2) drive the output. A
StrongARM comparator compares half the output with the 1.0 V reference once a clock, and a
pulse-skipping controller fires the slices on low samples. Below about 1.15 V the pump works as a
tripler (3x); above it each slice works as a doubler (2x), which an internal supply comparison
allows.

## Block diagram

```
 clk (20 MHz) ──┬──────────────────────────────────────────────┐
                v                                              v
 pd ──> ctrl ──shot_a, shot_b, gear──> nonoverlap ──p1, p2, q2──> capdrv x4 ──> flying-cap bottoms
          ^   ├─ ready                    │                                      │
          │   └─ byp                      └──p1b, p2b, s2, s4, ven──> pumpcore (2 slices) ──> vout
          ├── sup <── supcmp <── vdd, vref
          └── cmp <── strongarm <── fb <── divider <── vout      outstage: 182 pF reservoir,
                        ^ vref_f <── refrc <── vref (1.0 V)      start-up bypass
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08-1.32 V | core supply; every block of the rail draws from it |
| vss | ground | 0 V | ground and substrate |
| clk | input | 0/vdd, 20 MHz | clock, from a core clock buffer |
| vref | input | 1.0 V | reference, high impedance (filtered inside the rail) |
| pd | input | 0/vdd | power-down, active high |
| vout | output | 2.0 V | the rail, 5-50 uA, 100 pF load |
| ready | output | 0/vdd | high once the output is in regulation, until pd |

## Operating conditions

| condition | min | max |
|---|---|---|
| vdd | 1.08 V | 1.32 V |
| temperature | -20 C | 85 C |
| load current | 5 uA | 50 uA |
| load capacitance | 100 pF | 100 pF |
| clk frequency | 20 MHz | 20 MHz |
| vref | 1.0 V | 1.0 V |

The rail was verified with the supply fed through 1 ohm of grid with 200 pF of decoupling at its
pins, and the clock through 200 ohm with 0.2 ns edges. vref must be settled 8 us before pd falls:
the supply comparison filters it with 1.6 us, and an unsettled filter allows 2x at 1.08 V for a
few microseconds after enable.

## Electrical characteristics

Every figure below comes from one whole sign-off run, `bash .ci/run` on a clean clone of commit
ad2b90d (8 cores, 28 min 42 s), from signoff's spec/values.csv and the run folders' logs. The
corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C) and ff_hot
(ff, 1.32 V, 85 C), with rhigh and MIM at their matching extremes. "Extracted" figures simulate
the drawn pump core's extracted netlist (capacitance) in the rail, with the other blocks as
schematics; "schematic" figures come from block benches; "model" figures from model/pump.py with
its parameters measured at the same corner. The controller runs as RTL in the rail benches. At
50 uA, efficiency and supply current add the regulation current of its kit cells at the corner
(3.7 to 6.1 uA); at 5 uA they leave the cells out.

| parameter | conditions | min | typ (tt) | max | limit | source |
|---|---|---|---|---|---|---|
| mean output | 5 uA, 200 clocks | 2.0023 (ss_cold) | 2.0038 | 2.0058 (ff_hot) | 1.92 to 2.08 V | extracted |
| mean output | 50 uA, 200 clocks | 1.9953 (ss_cold) | 1.9982 | 1.9982 (tt) | 1.92 to 2.08 V | extracted |
| mean output | 5-50 uA, comparator offset at -12 and +12 mV | 1.9727 | | 2.0301 | 1.92 to 2.08 V | model |
| output ripple | 50 uA, 50 mV 1 MHz square wave on vdd | 27.5 (ss_hot) | 36.8 | 41.4 (ff_hot) | at most 60 mV pp | extracted |
| efficiency | 50 uA, controller's cells counted | 36.0 (ff_hot) | 40.5 | 44.5 (ss_cold) | at least 35 % | extracted |
| efficiency | 5 uA, controller as RTL | 19.2 (ff_hot) | 25.1 | 29.8 (ss_cold) | | extracted |
| supply current | 50 uA, controller's cells counted | | 205.8 | | at most 360 uA | extracted |
| supply current | 5 uA, controller as RTL | 31.1 (ss_cold) | 33.3 | 39.6 (ff_hot) | | extracted |
| supply current, power-down | pd high | 0.11 (ss_cold) | 0.30 | 0.80 (ff_hot) | | extracted |
| start-up time | pd falling to inside the band, 50 uA, 1.08 V, -20 C | | | 4.51 | at most 10 us | extracted |
| largest terminal voltage, any device | start-up, load steps, power-down | 2.56 | 2.74 | 2.88 | at most 3.3 V | extracted |
| largest terminal voltage, thin oxide | same | 1.16 | 1.29 | 1.43 | at most 1.45 V | extracted |
| comparator offset | mean -/+ 3 sigma, 50 samples | -8.88 | | +7.72 | within +-12 mV | schematic |
| divider ratio error | mean -/+ 3 sigma, 50 samples | -0.235 | | +0.219 | within +-0.4 % | schematic |
| open-loop output | 50 uA, both slices every clock | 2.376 (ss_hot) | 2.791 | 3.178 (ff_hot) | | transistors, extracted core |
| model against transistors, open loop | 50 uA | -0.24 | -0.16 | +0.19 | within +-5 % | model |
| open-loop core current | vout held at 2.0 V | 72.8 (ss_cold) | 106.0 | 140.3 (ff_hot) | at least 55 uA | extracted (pumpcore) |
| controller supply | regulation, kit cells | | 4.13 | | at most 5 uA | schematic (kit cells) |
| controller clock to shot | slow corner, routed | | | 1.09 | at most 3 ns | flow |

At tt the controller's skip pattern repeats about every 60 clocks, so the 200-clock window holds
three and a third of them, and where it starts moves efficiency by about a point.

The model's parameters at each corner (`make model` prints the same table):

| corner | C1, C2 pF | Cs1, Cs2 fF | Ron M1/M2/M3 ohm | qb2, qb3 fC | offset mV | delay ns | open loop at 50 uA, transistors V | model V | error % | model mean V (5-50 uA, +-12 mV) | model efficiency % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.020, 4.020 | 110, 148 | 241/258/276 | 223, 189 | +0.04 | 1.66 | 2.7914 | 2.7868 | -0.16 | 1.9752 to 2.0284 | 40.7 |
| ss_cold | 3.620, 3.620 | 111, 136 | 342/392/448 | 167, 149 | -0.01 | 2.70 | 2.3908 | 2.3850 | -0.24 | 1.9727 to 2.0267 | 44.1 |
| ss_hot | 3.622, 3.622 | 108, 142 | 464/487/541 | 171, 154 | +0.05 | 2.95 | 2.3765 | 2.3811 | +0.19 | 1.9729 to 2.0266 | 43.4 |
| ff_hot | 4.421, 4.421 | 106, 145 | 217/219/231 | 297, 230 | -0.02 | 1.27 | 3.1777 | 3.1814 | +0.12 | 1.9729 to 2.0301 | 36.0 |

### Ripple, model and transistors

The model knows only the 3x gear so far. The comparison below is the 3x rail of commit ad2b90d,
before the gear, and is kept as the model's reference until the model learns 2x.

The model's ripple (ripple_model_mv of the model bench) runs the regulation loop clock by clock
with the ripple bench's stimulus: 50 uA, the 50 mV, 1 MHz square wave on vdd in the phase that
the bench gives it against the clock, and 200 clocks after 40. Besides the stage equations it
carries the terms below, each from a block run of the same corner.

| term | parameter | block run |
|---|---|---|
| shot charge landing through M3 over the window, so the peak lies inside it | Ron3, C2 + Cs2, Cout | switches, caps, output |
| backflow from vout into n2 as b2 falls, after the window and before the decision | q_back | open loop at 2.0 V, output charge in the 5 ns after p2 falls |
| decision on vout as it is one comparator delay after the rising edge | delay | comparator |
| divider current, drawn from vout with the load | i_div | output |
| supply step moving n1 through C1's bottom plate in p1, shared into n2 by M2 | C1, Cs1, Vphi1 | caps, open loop |

| corner | ripple bench, mV | model, mV | model, no square wave, mV | model over the wave's 20 phases, mV |
|---|---|---|---|---|
| tt | 36.81 | 33.56 | 31.33 | 33.14 to 33.67 |
| ss_cold | 28.80 | 26.48 | 25.32 | 26.12 to 26.56 |
| ss_hot | 27.54 | 26.59 | 25.49 | 26.14 to 26.62 |
| ff_hot | 41.44 | 38.57 | 24.54 | 38.39 to 41.29 |

Both come from the whole run of ad2b90d, the bench from spec/values.csv and the model from the
model bench's log at each corner. The model lies 3 to 9 % under the bench at every corner.

At ff_hot one slice carries the load and fires in two clocks of three. While the supply is low,
that pattern loses charge slowly and vout drifts through the trip, so three low samples in a row
set the strength state and both slices fire once. That shot sets the peak and about doubles the
peak to peak. Whether it comes within the 200 clocks depends on about 1 % of the shot charge,
so the divider's current (3 % of the load) decides it and is part of the model. At ss_cold and
ss_hot both slices fire on every low sample, and the peak to peak is one clock of droop plus one
double shot.

The model leaves out two effects that move the ripple by less than 0.1 mV. The reservoir's
capacitance changes by less than 0.1 % from 1.97 to 2.03 V (the output block run at those
points, ss_cold and ff_hot). The supply grid lets the pins dip by 2.5 mV for one slice and 6 mV
for both for about 3 ns as the window opens, and the pins have recovered before the transfers
settle (the ripple bench at ff_hot with its waveforms saved, commit 1d29979).

## Start-up and power-down

When pd falls, the controller holds every shot for 16 clocks while an NMOS bypass with a
bootstrapped gate brings vout to within a few mV of vdd (bypass_gap above), so no switch sees
more than its rating with the output near 0 V. The bypass is enabled only once vout has been seen
below vdd, so a short pd pulse in regulation does not discharge vout into the supply. The rail
starts in 3x, both slices fire until the first high sample, and ready rises eight clocks after
it. If the supply comparison allows 2x, the gear changes to 2x with ready. ready stays high until
pd.

When pd rises, every phase goes low and every bootstrap is released, the gear returns to 3x, the
clock of the comparator and of the controller stops, and the divider's discharge switch empties
the output.
The rail then draws leakage only (idd_pd_ua above). pd may be asserted or released at any point
of the clock; the reset test checks the controller for unknown outputs through pd pulses of every
length and phase.

## Curves

![model and transistors: mean output, efficiency and ripple against load](datasheet_curves.png)

The lines are the model at each corner's measured parameters (offset at its nominal value, the
ripple with the 50 mV, 1 MHz square wave on vdd), the points the transistor benches of the same
run. model/curves.py draws the plot from the run folder
(`python3 model/curves.py build/signoff/dogpump doc/datasheet_curves.png`).

![rail at tt: start-up, load steps, power-down](rail_typ.png)

The start-up, load steps and power-down at tt are the rail bench (`make typ`).

![open-loop output against load at tt, transistors and model](vi.png)

The open-loop output against load at tt is `make vi`, the pump core, drivers and non-overlap
with vout forced from vdd to 3.3 V. This is characterisation only: at the fast corner the
open-loop output passes 3 V, beyond what the rail ever lets a device see.

## Simulating the rail

The rail's netlists run in ngspice 45 with the kit's models. netlist/ctrl.sp runs the controller's
RTL through d_cosim (build/ctrl.vvp, `make build/ctrl.vvp`), and `set xtrtol=7` in the simulator's
start-up file keeps the XSPICE devices from tightening the step control of the whole circuit.
netlist/ctrl_cells.sp is the same controller in the kit's cells, which costs about six times the
run time.

A transient of the rail must limit its step to 0.2 ns (`.tran 0.5n T 0 0.2n`). A longer step
taken across the comparator's regeneration can leave Newton with an iterate far outside the
rails, and ngspice retries the step from that iterate, so the kit's OSDI models keep returning
NaN and the run stops with "timestep too small". At 0.25 ns a comparator deck stopped at ff,
1.32 V and -20 C, the fastest case in the operating range. Design failures met on the way,
"Timestep too small: the cause", has the runs. The plain bench checks the limit at every corner
with an ideal supply and clock and no breakpoints.

## Layout

The pump core (both slices, their bootstrap switches, the 2vdd generators and the level shifters
of the held-off switches) is drawn in Magic from the kit's device generators
(layout/pumpcore.tcl): 424.5 x 160.9 um, 68,306 um^2. Each flying cap is an array of four 2 pF
cap_cmim units; every switch sits in an isolated p-well inside its own nBuLay tub and NWell ring.
The other blocks are schematics at this release.

![pump core layout](pumpcore_layout.png)

## Sign-off

`signoff run signoff/pumpcore.toml` gave SIGNOFF PASS (drc clean on the kit's main and maximal
decks, lvs match, every ring on its net) and `signoff run signoff/dogpump.toml` gave SIGNOFF PASS
in the same run of ad2b90d. What stands open (signoff/pending): efficiency at typical against
the 45 % stretch row (40.5 %), the run time of the whole sign-off run against its budget, and the
rings that no device's bulk lets lvs compare, which the project's own ring check covers.
