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
| pd | input | 0/vdd | power-down, active high, and the controller's only reset: hold high while vdd comes up, release only once vdd is inside 1.08-1.32 V |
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
0666b21 (8 cores), from the run folders' logs. The corners are tt (1.20 V, 27 C), ss_cold (ss,
1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C) and ff_hot (ff, 1.32 V, 85 C), with rhigh and MIM at
their matching extremes. "Extracted" figures simulate the drawn pump core's extracted netlist
(capacitance) in the rail, with the other blocks as schematics; "schematic" figures come from
block benches; "model" figures from model/pump.py with its parameters measured at the same
corner. The controller runs as RTL in the rail benches. At 50 uA, efficiency and supply current
add the regulation current of its kit cells at the corner (3.9 to 7.2 uA); at 5 uA they leave the
cells out. The gear column gives the gear each figure ran in: at 50 uA tt and ff_hot regulate in
2x and the slow corners in 3x.

| parameter | conditions | gear | min | typ (tt) | max | limit | source |
|---|---|---|---|---|---|---|---|
| mean output | 5 uA, 200 clocks | 2x at tt (73 % of the window) and ff_hot, 3x at ss | 2.0057 (ss_cold) | 2.0070 | 2.0140 (ff_hot) | 1.92 to 2.08 V | extracted |
| mean output | 50 uA, 200 clocks | 2x at tt and ff_hot, 3x at ss | 1.9975 (tt) | 1.9975 | 2.0023 (ff_hot) | 1.92 to 2.08 V | extracted |
| mean output | 5-50 uA, comparator offset at -12 and +12 mV | 3x | 1.9729 | | 2.0383 | 1.92 to 2.08 V | model |
| output ripple | 50 uA, 50 mV 1 MHz square wave on vdd | 2x at tt and ff_hot, 3x at ss | 24.7 (ss_cold) | 44.2 | 50.9 (ff_hot) | at most 60 mV pp | extracted |
| efficiency | 50 uA, controller's cells counted | 2x at tt and ff_hot, 3x at ss | 45.8 (ff_hot) | 48.6 | 48.6 (tt) | at least 35 % | extracted |
| efficiency | 5 uA, controller as RTL | as mean output at 5 uA | 19.5 (ff_hot) | 25.3 | 30.6 (ss_cold) | | extracted |
| supply current | 50 uA, controller's cells counted | 2x | | 173.0 | | at most 360 uA | extracted |
| supply current | 5 uA, controller as RTL | as mean output at 5 uA | 32.0 (tt) | 32.0 | 42.9 (ff_hot) | | extracted |
| supply current, power-down | pd high, 1.08 V supply, 1-2 us after pd rises | | 0.94 (tt) | 0.94 | 4.42 (ss_hot) | | extracted |
| start-up time | pd falling to inside the band, 50 uA, 1.08 V, -20 C | 3x | | | 2.36 | at most 10 us | extracted |
| output through gear changes | 1.08 <-> 1.32 V supply steps, 5 <-> 50 uA load steps | both | 1.9834 (tt) | | 2.0345 (ss_hot) | 1.95 to 2.05 V | extracted |
| largest terminal voltage, any device | start-up, load and supply steps, pd pulse, power-down | both | 3.011 | 3.062 | 3.066 | at most 3.3 V | extracted |
| largest terminal voltage, thin oxide | same | both | 1.448 | 1.479 | 1.509 | at most 1.45 V (missed) | extracted |
| comparator offset | mean -/+ 3 sigma, 50 samples | | -8.88 | | +7.72 | within +-12 mV | schematic |
| divider ratio error | mean -/+ 3 sigma, 50 samples | | -0.235 | | +0.219 | within +-0.4 % | schematic |
| supply threshold, rising | supply ramp at 0.83 mV a clock | 3x to 2x | 1.1744 (ff_hot) | 1.1760 | 1.1777 (ss_cold) | 1.13 to 1.195 V | schematic |
| supply threshold, falling | same | 2x to 3x | 1.1440 (ss) | 1.1448 | 1.1456 (ff_hot) | 1.135 to 1.165 V | schematic |
| open-loop output | 50 uA, both slices every clock | 3x | 2.764 (ss_hot) | 3.171 | 3.548 (ff_hot) | | extracted |
| model against transistors, open loop | 50 uA | 3x | -0.61 | -0.32 | -0.20 | within +-5 % | model |
| open-loop core current | vout held at 2.0 V | 3x | 160.7 (ss_hot) | 231.1 | 299.9 (ff_hot) | at least 55 uA | extracted (pumpcore) |
| open-loop core current | vout held at 2.0 V, 1.15 V supply | 2x | 68.1 (ss_hot) | 76.7 | 78.8 (ff_hot) | at least 65 uA | extracted (pumpcore) |
| held-off switch current | copy with d at 2 vdd | M4 in 3x, M2 in 2x | -8.2 (ss_cold) | 1.4 | 30.5 (ff_hot) | within +-50 nA | extracted core, schematic copy |
| controller supply | regulation, kit cells | 2x | | 4.70 | | at most 5 uA | schematic (kit cells) |
| controller clock to shot | slow corner, routed | | | | 1.43 | at most 3 ns | flow |

The efficiency of 180-clock windows that start 20, 30 and 40 clocks after the pre-charge agrees
within 0.19 points at every corner (doc/design.md, Efficiency and the window's start).

The model's parameters at each corner (`make model` prints the same table). The model knows only
the 3x gear so far, so its open-loop and regulation figures are 3x figures:

| corner | C1, C2 pF | Cs1, Cs2 fF | Ron M1/M2/M3 ohm | qb2, qb3 fC | offset mV | delay ns | open loop at 50 uA, transistors V | model V | error % | model mean V (5-50 uA, +-12 mV) | model efficiency % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.031, 8.031 | 227, 156 | 244/263/279 | 228, 221 | +0.04 | 1.66 | 3.1712 | 3.1610 | -0.32 | 1.9768 to 2.0332 | 42.8 |
| ss_cold | 7.230, 7.230 | 220, 151 | 331/416/440 | 194, 184 | -0.01 | 2.70 | 2.7781 | 2.7612 | -0.61 | 1.9729 to 2.0300 | 46.9 |
| ss_hot | 7.233, 7.233 | 222, 153 | 445/510/529 | 201, 188 | +0.05 | 2.95 | 2.7639 | 2.7484 | -0.56 | 1.9730 to 2.0299 | 46.3 |
| ff_hot | 8.832, 8.832 | 229, 140 | 219/220/233 | 269, 262 | -0.02 | 1.27 | 3.5480 | 3.5408 | -0.20 | 1.9803 to 2.0383 | 36.6 |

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

pd is the controller's only reset, and its flops come up in no known state, so pd must be held
high while vdd comes up and released only once vdd is inside 1.08-1.32 V. A power-up with pd low
can leave ready set before any sample has been seen. ready stops the clock of the start-up flops,
so that state never clears: the controller fires no shot and holds ready high while vout stays at
0 V. A rail with pd tied low can come up dead on some chips.

When pd falls, the controller holds every shot for 16 clocks while an NMOS bypass with a
bootstrapped gate brings vout to within a few mV of vdd (bypass_gap above), so no switch sees
more than its rating with the output near 0 V. The bypass is enabled only once vout has been seen
below vdd, so after a short pd pulse, with vout still above vdd, it does not conduct vout into
the supply. The rail
starts in 3x, both slices fire until the first high sample, and ready rises eight clocks after
it. If the supply comparison allows 2x, the gear changes to 2x with ready. ready stays high until
pd.

When pd rises, every phase goes low and every bootstrap is released, the gear returns to 3x, the
clock of the comparator and of the controller stops, and the divider's discharge switch empties
the output.
At 1.08 V the rail then draws the power-down current in the table. At a higher supply and
temperature the body diodes of M1 and M4 conduct from vdd into the discharged output: n1 of each
slice floats, M1's p-well, tied to vdd, forward-biases into n1, and M4's p-well, on n1, into
vout. The power-down current is then several times the table's figure and does not decay.

A pd pulse of any length is a power-down. The discharge switch draws the output down while pd is
high, and the rail restarts through the 16-clock hold, in which no shot is fired, so the output
can fall out of the band and is held inside it again only once ready has risen. pd may be asserted
or released at any point of the clock; the reset test checks the controller for unknown outputs
through pd pulses of every length and phase.

## Curves

![model and transistors: mean output, efficiency and ripple against load](datasheet_curves.png)

The lines are the model at each corner's measured parameters (offset at its nominal value, the
ripple with the 50 mV, 1 MHz square wave on vdd), the points the transistor benches of the same
run. The plot is from the whole run of commit ad2b90d, before the gear, and shows the 3x rail
only; the curves of both gears are not drawn yet. model/curves.py draws the plot from the run folder
(`python3 model/curves.py build/signoff/dogpump doc/datasheet_curves.png`).

![rail at tt: start-up, load steps, power-down](rail_typ.png)

The start-up, load and supply steps through both gear changes, the pd pulse and power-down at
tt are the rail bench of the whole run of commit 0666b21 (`make typ` redraws it).

![open-loop output against load at tt, transistors and model](vi.png)

The open-loop output against load at tt is `make vi`, the pump core, drivers and non-overlap
with vout forced from vdd to 3.3 V, in 3x; the plot is from commit ad2b90d, before the gear. This is characterisation only: at the fast corner the
open-loop output passes 3 V, beyond what the rail ever lets a device see.

## Simulating the rail

The rail's netlists run in ngspice 45 with the kit's models. netlist/ctrl.sp runs the controller's
RTL through d_cosim (build/ctrl.vvp, `make build/ctrl.vvp`), and `set xtrtol=7` in the simulator's
start-up file keeps the XSPICE devices from tightening the step control of the whole circuit.
netlist/ctrl_cells.sp is the same controller in the kit's cells, which costs about six times the
run time. With the cells in the loop the rail needs a 0.05 ns step limit: at 0.1 ns a regulation
run at tt stopped with "timestep too small" at 0.851 us, and at 0.05 ns the regulation deck ran
through at tt and ss_cold (about 11000 s each, commit 9369078).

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

In the whole run of commit 0666b21, `signoff run signoff/pumpcore.toml` gave SIGNOFF PASS (drc
clean on the kit's main and maximal decks, lvs match, every ring on its net) and `signoff run
signoff/dogpump.toml` gave SIGNOFF OPEN. What stands open (signoff/pending): the thin-oxide
overstress row at tt, ss_cold and ss_hot (the supply comparison's output gate as pd rises), two
checks of the cocotb bench at ff_hot (its plant does not know the gear yet), the planted fault
weak_p2b_buffer that no longer moves the model's open-loop row, the ripple of 2x at ff_hot
against the gear's 50 mV budget, the run time of the whole sign-off run against its budget, and
the rings that no device's bulk lets lvs compare, which the project's own ring check covers.
