# Design failures met on the way

Each note: symptom, cause, fix. Figures name the run that showed them.

## M2's bootstrap stalled half-way
- Symptom: in a first open-loop run of one slice (plain ngspice, ideal phases, tt), M2's gate
  node A rose to only 2.34 V in phase B and its C_B bottom B stopped at 1.16 V, while n1 went
  from 2.26 V down to 1.63 V.
- Cause: S6 (the PMOS that joins B to n1) was gated by the 2vdd clock, whose low level is vdd.
  As n1 fell while feeding n2, S6's source-gate voltage n1 - vdd dropped under its threshold
  and B was left behind.
- Fix: M2's S6 is gated by the 0/vdd phase p1b. In M2's off phase n1 is at most vdd (M1 refills
  it), so a gate at vdd keeps S6 off there; in the on phase S6 sees n1 - 0. M3 keeps the 2vdd
  clock, because its input n2 rises to 2vdd while it is off.

## Start-up bypass too weak at ss_cold
- Symptom: a bench of outstage alone (plain ngspice, ss, -20 C, 1.08 V, 250 pF and 50 uA from
  0 V, bypass on for 800 ns) reached 0.906 V: 174 mV short of vdd as the hold ends.
- Cause: the bypass PMOS (60 um) had too little current at 1.08 V source-gate.
- Fix: 160 um (32 fingers): 1.070 V in the same run, 10 mV short.

## Start-up stalled at vout = vdd (PMOS bypass)
- Symptom: rail bench at tt (`signoff sim signoff/dogpump.toml rail --corner tt`, first cut):
  after the start-up hold vout crept from 1.19 V to 1.23 V in 8 us and never reached the band;
  the supply kept pumping.
- Cause: the bypass was a PMOS whose n-well and off-gate followed nw = max(vdd, vout) through a
  two-PMOS well switch. With vout within a threshold of vdd neither well-switch device is on;
  flipping the level shifter took the bypass gate's charge from nw, which fell to 0.7 V, so the
  bypass PMOS joined vout back to vdd and drained each shot.
- Fix: the bypass is an NMOS whose gate is 0 when off (it blocks both ways for any vout from 0 to
  2.1 V, no well to switch) and about 1.85 vdd when on, from a 6 pF bootstrap on the hold signal.
  Bench of the block (plain ngspice, 250 pF + 50 uA from 0 V, 800 ns hold): 1.055 V at ss_cold
  (1.08 V), 1.195 V at tt, 1.317 V at ff_hot (1.32 V).

## n1 pulled below the substrate at start-up
- Symptom: rail bench at tt (first cut): well_min_v = -0.336 V, M2's isolated well (tied to n1)
  at 2.1 us.
- Cause: C1's bottom b1 followed p1, so it fell at p1's fall, a dead time before M1 turned on to
  refill n1; with n1 low after a shot, b1's fall pushed it below 0 V.
- Fix: b1 is driven from NOT p2: it falls as M1 turns on and rises as M1 turns off.

## Controller: reserved words
- Symptom: Yosys' read_slang refused rtl/ctrl.sv; the testbench would not compile.
- Cause: `strong` and `before` are SystemVerilog keywords.
- Fix: the state flop is `strong_q`; the testbench name was changed.

## Controller: strength state never cleared (second review, case 1)
- Symptom: in the testbench's closed-loop plant (250 pF, 50 uA, 4.2 pC a slice at the fast
  corner) with the plan's rule "cleared after four highs in a row", strong never cleared at fast
  or typical (56 and 65 double shots) and the plant's ripple rose to 43.2 mV at fast.
- Cause: a double shot moves less charge than four clocks of load, so four highs never come.
- Fix: strong is cleared by two highs in a row (and the reservoir is 150 pF). At the slow corners
  a double shot is less than two clocks of load, so two highs cannot come and strong stays set.

## d_cosim ran with dead outputs
- Symptom: the controller's outputs stayed at 0 with no error in a plain ngspice run.
- Cause: the compiled model build/ctrl.vvp was missing; ngspice only warns.
- Fix: the Makefile builds it before any bench; signoff stops on the missing file.

## Comparator hysteresis and glitches
- Symptom: over 20 mV of hysteresis; the held q glitched to about 0.45 V and read as a -15 mV
  offset.
- Cause: the SR latch's input capacitance depends on its state and loaded the StrongARM's
  outputs; with a NOR latch the losing side's dip to vdd/2 reached q.
- Fix: two inverters a side between the StrongARM and a NAND latch.

## Comparator: lower-current topologies rejected
- Symptom: a capacitive tail (2.5-3.5 uA) raised sigma to about 7 mV and decisions at ss_cold to
  11 ns; clocked drain switches (1.2-3 uA) decided wrongly at 1 mV.
- Cause: the input pair turned off before the latch resolved; the input gain was fixed near 2.
- Fix: kept the resistive tail. The comparator draws 5.8 uA at tt against the 5 uA budget.

## Divider mismatch and compensation
- Symptom: sigma(fb) 3.9 mV with 0.5 um rhigh; with equal C_top and C_bottom a step on vout
  landed 7 % short on fb; each "250 kohm" segment measured 274 kohm.
- Cause: narrow rhigh matches poorly; fb carries 0.3 pF more than the bottom cap; the model's
  width correction (xw = -0.04 um).
- Fix: w = 2 um (sigma 0.85 mV), C_top = 2.3 pF, leg length recomputed.

## Offset bench accuracy
- Symptom: at reltol 1e-3 one sample's offset moved 0.44 mV and another stopped with "timestep
  too small" at fb.
- Fix: the offset deck sets reltol 1e-4 for itself (agrees with 1e-5 within 0.01 mV).

## boost2x high level short
- Symptom: a 25 um cap and a 2 um charging pair gave 187.9 % of vdd high at ff_hot (row: 190 %).
- Cause: coupling ratio too low, and both charging devices bleed their outputs in the dead time,
  when both outputs are at 2vdd.
- Fix: 32 um square caps and 0.6 um charging devices: 193.5 % at ff_hot.

## Dead time spread over the corners
- Symptom: 1.88 ns at ff_hot but 2.99 ns at ss_hot.
- Cause: minimum-length gates vary 2.2x across the corners.
- Fix: long-channel delay lines (about 1.5x spread); dead time now 1.09-1.89 ns.

## Operating point fell back to a transient one
- Symptom: with the supply up, ngspice found no operating point for boost2x alone, nor for
  nonoverlap with capdrv at ss_cold, and went on from a transient one.
- Fix: those benches start with every source at 0 V; the rail benches use uic.

## Window opened just before 4 ns
- Symptom: at ff_hot the window clock rose 3.92 ns after clk fell.
- Fix: window delay chain L from 1.8 to 1.85 um (4.11 ns at ff_hot).

## Regulation bench: reference filter and pre-charge
- Symptom: the first regulation run at tt gave a mean of 1.888 V: no shot for 40 clocks after
  the pre-charge; the first rail run never left 1.24 V for the band in time.
- Cause: every node started at 0 V, so the reference filter (0.5 Mohm, 4 pF) was still rising
  for microseconds and the comparator saw the output as high. An .ic on vref_f did nothing:
  the capacitor's plate sits behind cap_cmim's internal series resistor.
- Fix: the benches hold vref_f to the reference through a switch until pd falls (the reference
  is up long before enable). Mean at tt, 50 uA: 2.003 V.

## Simulation time
- Symptom: the bootsw bench took 250 s for 2 us; a regulation run over 8 minutes.
- Cause: tstep of 0.1 ns capped every step at 0.1 ns, and reltol 1e-4 added points.
- Fix: tstep 0.5 ns and reltol 1e-3 with gear (the offset deck keeps 1e-4): 46 s for the bootsw
  bench. A regulation run still took 8-9 minutes (see "XSPICE devices tighten the whole circuit").

## Delay-line node kicked past the rails
- Symptom: rail bench at tt: 1.66 V between drain and source of a thin-oxide device in
  nonoverlap's feedback delay line (project row: 1.45 V).
- Cause: the phase outputs' 0.1 ns edges couple through the long-channel gate's gate-drain
  capacitance into the lightly loaded output node.
- Fix: the delays are now rppd into a small cap_cmim, each followed by one squaring inverter
  (the rppd and the MIM move in opposite directions over the corners, so the RC part of the
  dead time holds). Nonoverlap then peaked at 1.38 V in the rail bench at ff_hot. Two earlier
  attempts (a slower source node, a short input device over a long series device) are in the
  lv_overstress row of signoff/pending.

## Stack nodes kicked below vss
- Symptom: with the delay lines clean, 1.44-1.47 V across thin-oxide devices at ff_hot, in the
  NAND stacks of nonoverlap and of the comparator's SR latch.
- Cause: a lower device turning off under an upper device that was already off couples its
  gate's edge into the floating stack node, which goes below vss.
- Fix: inputs reordered so that a static or stiffly driven input sits on top and the moving one
  at the bottom, on a narrow device (nonoverlap's window gate and clock gate). In the SR latch
  both inputs move, and swapping them made the kick larger (0.22 V), so each stack has a 0.2 um
  lower device under a 1.5 um upper one: 1.37 V at most across a latch device at ff_hot in the
  comparator's own deck, against 1.47 V with 0.5 um each.

## Shots racing the window
- Symptom: with the controller clocked from ckc, both shots fell just as the window opened at
  ff_hot, and p1 dipped to 0.02 V for about 0.3 ns (rail bench, ff_hot).
- Cause: ckc fell 1.06 ns after clk, so the controller's 3 ns clock-to-shot delay ended after
  the window, which opens about 4.3 ns after clk.
- Fix: ckc falls with the buffered clock (0.2 ns after clk) and rises through an RC delay, so the
  window opens 4.3 ns after ckc falls at ff_hot. The window_delay row is measured from ckc.

## First shot pulls n1 below the substrate
- Symptom: rail bench at tt: -0.389 V on n1 (slice b) at the first shot after enable.
- Cause: a slice that has never toggled has its 2vdd clocks near vdd, so M1's bootstrap is
  weak on the first shot and b1's fall outruns M1's refill of n1.
- Fix: the drivers of C1's bottom plate pull down through 3 um instead of 11 um, so b1 falls
  about 3.7 times more slowly and M1 refills n1 as it falls, even on the weak first shot. In a
  short copy of the rail bench at tt the lowest n1 went from -0.391 V (11 um) to -0.145 V (4 um)
  and -0.044 V (2 um). An earlier attempt, b1 from NOT p2 instead of from p1, is kept.

## Backward conduction through M3 at the end of a shot
- Symptom: the drawn core's open-loop current at 2.0 V (corecurrent bench, tt) was 91.1 uA
  against 100.5 uA on the schematic. Deleting groups of extracted wiring capacitors showed the
  bootstrap bottom plates (B, about 9 fF each) worth 7.3 uA, far more than their charge.
- Cause: b2 falls with the end of the shot while M3 is still on, so vout conducts back into n2
  until S3 pulls B, and A with it, down. Every femtofarad on A or B lengthened that window.
  Backward charge per clock at tt: 1.27 pC on the schematic and 1.97 pC on the first drawing,
  against about 6.3 pC forward.
- Fix: S3 6 um wide instead of 1 um (0.70 pC back on the schematic, 0.83 pC drawn), the
  bootstrap cap's bottom plate on A, and B's route shortened. The drawn core then gave 97.3 % of
  the schematic's current at tt (106.36 against 109.29 uA).

## M3's gate drive under its row on the drawn core
- Symptom: in the first whole run on the drawn core (commit 7d8be58), M3's bootstrap node
  minus its output at the end of transfer (r2_m3_gate_drive, bootsw bench) was 0.9694 V at
  ss_hot against at least 0.97 V; 0.9764 V at ss_cold.
- Cause: the bootstrap cap's bottom plate, about 8 fF to the substrate, was on A (the fix for
  backward conduction above). Capacitance on A that does not follow d lowers the boost ratio r,
  and the loss (1 - r) times the input voltage is largest for M3, whose input n2 is near 2.9 V.
- Fix: the bottom plate back on B, in the netlist and the layout. The bootsw bench then gave
  0.9770 V at ss_hot and 0.9841 V at ss_cold, and the open-loop core current at tt went from
  106.36 to 106.03 uA (signoff sim of bootsw at each corner, signoff run of pumpcore).

## Timestep too small at ss_hot and ff_hot
- Symptom: in a whole `signoff run`, the regulation runs at ss_hot and ff_hot (50 uA) stopped
  with "Timestep too small ... cause unrecorded" at 8.8 us and 8.0 us.
- Cause: nodes that float for microseconds between shots (bootstrap plates, switch gates, the
  cap models' inner nodes) leave the matrix nearly singular at an edge.
- Fix, first try: rshunt = 1e12 (1 pA at 1 V on every node). The ff_hot run then finished with
  1.998 V and 38.4 %, but the next whole run (CI on a clean clone) stopped the same way at
  ss_hot 5 uA (3.03 us), ff_hot 50 uA (5.93 us) and the rail at ss_cold (15.8 us).
- Fix, second try: reltol 5e-4 with rshunt and itl4 = 100. Rerun of the ss_hot 5 uA deck by
  hand: reltol 1e-3 with rshunt stopped at 3.03 us, with itl4 = 100 added too; reltol 5e-4 ran
  through (1.7x the time), as did reltol 1e-3 with itl4 = 100 and no rshunt (1.3x). Taken:
  reltol 5e-4, rshunt 1e12, itl4 100, which cost the regulation runs about 1.7x in time.

## XSPICE devices tighten the whole circuit
- Symptom: a regulation run at tt and 50 uA took 585 s at reltol 5e-4 (`signoff sim
  signoff/dogpump.toml reg --corner tt --at iload=50u` on 254c71f); every rail run printed
  "Reducing trtol to 1 for xspice 'A' devices".
- Cause: the controller's d_cosim device and its bridges make ngspice cut trtol from 7 to 1 for
  every device, so the step is set by a truncation error seven times tighter than the default.
  A profile of that run spends 85 % of its time in the PSP model's evaluation, so the time
  follows the number of time points and Newton iterations.
- Fix: `set xtrtol=7` in the simulator's start-up file restores the default trtol, and reltol
  goes back to 1e-3 (see "Timestep too small at the comparator's decision" for what that
  brought back). The same deck by hand: 236 s. KLU instead of Sparse 1.3 changed
  nothing, since the matrix takes under 6 % of the time. Trapezoidal integration stopped with
  "timestep too small" at 2.1 us; abstol 1e-10 with vntol 1e-5 at 1.7 us. chgtol 1e-13 ran in
  169 s but moved the mean 7 mV off the reference, so it was not taken.

## Supply current read low by its own sampling
- Symptom: with a 2 ns step limit instead of 0.5 ns, the regulation bench at tt gave 184.9 uA
  instead of 190.2 uA for the same 180 shots and an efficiency 1.3 points higher.
- Cause: the supply current and power were means of the sampled current over the time points.
  Between edges the steps are long, and the trapezoid through the samples is not the charge
  that the gear integrator moved.
- Fix: the reg deck integrates the supply current and the supply power on two 1 nF capacitors
  (the simulator's own integration, so charge is conserved) and reads them at the window's ends.
  Against a reference run (reltol 1e-4, 0.1 ns step limit, 771 s) the integrated current agrees
  within 0.1 % at a 0.5 ns or 2 ns step limit. At tt, 50 uA the reference gives 189.3 uA and
  44.0 %; the project's settings give 191.7 uA and 43.5 %, of which 1.1 % of current is two
  more shots in the window (vout ends 20 mV higher): allowing for the charge left on the output,
  43.6 % against 43.7 %. The old measurement read 44.3 % in the first cut's run, so every
  efficiency figure falls by about 0.5 to 0.9 points.

## Timestep too small at the comparator's decision
- Symptom: at reltol 1e-3 and xtrtol 7, single-bench runs (`signoff sim signoff/dogpump.toml
  BENCH --corner C`) of reg at tt 5 uA, ripple at tt and reg at ff_hot 5 uA stopped with
  "Timestep too small ... cause unrecorded", each 1 to 2.4 ns after a rising clock edge, while
  the comparator was deciding. Each stop repeats exactly when the deck is run again.
- Cause: not found in full. The controller's outputs of a stopped run (reg at tt, 5 uA) replayed
  as PWL sources, with no XSPICE device left, followed the stopped run within 20 uV on vout and
  ran through the stopping point, so the XSPICE part (the d_cosim device, which cannot undo a
  time step, and its bridges) takes part. Stopping and resuming the run 0.4 ns before the stop
  also ran through. 0.1 fF on every node (cshunt), KLU, gmin 1e-11, a d_cosim queue of 256 and
  itl4 = 20 did not remove it.
- Fix: the input bridges' delays from 10 ps to 0.1 ns, as an input stage of the controller's
  cells would have (the comparator's result is sampled 25 ns later, the clock 0.1 ns later
  than before). The controller's input also carries its wire load now (5 fF on each comparator
  output, as the offset bench has always had). Every run of the reg, ripple and rail benches at
  the four corners ran through with these settings.

## Timestep too small at the comparator's decision, again
- Symptom: once the benches fed the supply through 1 ohm of grid and the clock through 200 ohm,
  and with the redesigned non-overlap block, about one rail or regulation run in two stopped
  with "Timestep too small", always 1.9 to 2.5 ns after a rising clock edge, as the comparator
  regenerated. Each stop repeats exactly when its deck is run again, and any small change to the
  deck (a bridge delay, a 0.1 fF load, a later output start) moves it or removes it.
- Cause: a deck of the comparator alone with the rail's input networks and no XSPICE device
  (fb wandering +-4 mV about the trip point, 800 decisions in 40 us) stopped the same way in 7 of
  14 runs at tt and ff_hot, with "trouble with node clk", so the controller's d_cosim is not
  needed for it. Each stop followed a step of 0.06-0.25 ns taken while the latch's outputs were
  splitting; the step then fell to delmin without a point converging. The bridge delay of the
  earlier fix only moved the trouble.
- Tried on that deck: reltol 5e-4 (2 stops in 12 runs), 2e-4 (1 in 14), 1e-4 (none in 14, but a
  regulation run took 620 s instead of 300 s), trtol 1 (1 in 14), gear of order 1 (3 in 14), a
  step limit of 0.2 ns or 0.1 ns (none in 7, 2 and 4 times the points), 1 fF on every comparator
  node (no better), the SR latch's stacks swapped (no better).
- Fix: the rail and regulation decks place a breakpoint every 0.25 ns from 1 to 4 ns after each
  rising clock edge (a PWL source into 1 Mohm). ngspice limits its step after a breakpoint, so
  the step stays short while the latch decides. The comparator deck ran through all 16 runs, and
  the rail decks that had stopped at 6.03 us (tt) and 5.48 us (ff_hot) ran through, with about a
  quarter more time points. Two rail runs then stopped 4.2 and 5.3 ns after a falling clock edge
  (ss_cold, and the crossing sf at 1.08 V and -20 C), each after 0.5 ns steps while the window
  delay's slow RC node brought its inverter through its threshold. A second set of breakpoints,
  every 0.25 ns from 4 to 8.5 ns after each falling edge, ran both through (a step limit of
  0.25 ns did too, at a little more cost); the decks now take about 60 % more time points than
  with no breakpoints.
- Then, in a whole CI run of the drawn core, the regulation run at ss_cold and 5 uA stopped at
  3.530 us, 4.6 ns after a rising edge, past the decision window's 4 ns: at ss_cold and -20 C
  the latch can take that long near its trip point. The decision window now runs to 7 ns after
  the rising edge (every 0.25 ns). That run went through (250.6 s against 238.2 s for 0.5 ns
  spacing past 4 ns, which also went through; vout_mean_v 2.00649 V and eff_pct 30.72 % in
  both), run by hand on the run folder of `signoff sim signoff/dogpump.toml reg --corner
  ss_cold --at iload=5u`.

## Timestep too small with a resistive supply grid
- Symptom: with the supply fed through 1 ohm of grid and nothing else, the reg bench at tt and
  50 uA stopped with "Timestep too small" at 8.127 us, at the comparator's decision.
- Tried: the comparator input bridge's delay 0.1 ns to 2 ns and 5 ns (the stop came at the same
  time and row), all bridges at 0.3 ns (a stop at 2.877 us), the clock source resistance
  removed (a stop at 5.227 us), the grid resistance removed (ran through).
- Fix, first: the grid carries 200 pF of its decoupling at the rail's pins, as a chip's core
  grid does, which ran that deck through. Later runs stopped in the same way with it (see above),
  so the decoupling is a model of the grid and not the fix.

## Model's open-loop runs started from 0 V
- Symptom: the supply current of the model's open-loop deck was still moving in its last clocks.
- Cause: from all nodes at 0 V the 2vdd generators take up to 20 clocks to reach their levels.
- Fix: initial conditions on the top plates, bootstrap nodes and 2vdd clocks near their running
  levels. The output current then settles in 3 clocks and the supply current within 0.1 % by
  clock 8; a 30-clock run gave the same figures as the 12-clock deck.

## Model's 50 uA point interpolated over 0.8 V
- Symptom: the two open-loop points around 50 uA lay 0.81 V apart, so the interpolated output
  carried the curve's bend.
- Cause: the first guess used 1.3 times the ideal output resistance and went to 3.10 V (23.9 uA),
  and the third point landed on the same side.
- Fix: the first guess uses the ideal 1/(f C); the next point lies 30 mV past the secant's
  estimate, on the far side. The bracket is 58-93 mV wide at every corner.

## AC measures of the model's capacitance decks
- Symptom: "no such variable" and "indexing a scalar" in the capacitance deck.
- Cause: each ac analysis opens a new plot, so the previous one's vectors are out of reach, and a
  one-point result is a scalar.
- Fix: each value is printed right after its own analysis, without an index.

## Reset test failed while pd was high
- Symptom: 30 of the reset test's scenarios saw outputs still set while pd was high.
- Cause: pd rose in the same time step as the clock's falling edge, and the testbench checked
  inside that step, before the asynchronous reset had propagated. The RTL was right.
- Fix: every check waits 1 ps.

## Flow: timing commands of this OpenROAD
- Symptom: the flow's timing script stopped on `sta::worst_slack_corner`; reading the
  clock-to-output delay from path properties crashed OpenROAD (signal 11) on
  `endpoint_clock_pin`; `with_output_to_variable` returned an empty string.
- Cause: this OpenSTA names corners as scenes and has no such command; the property is not
  supported; the helper runs its body in its own proc, where the loop variable is not visible.
- Fix: `sta::worst_slack -corner C -max/-min`, the delay read from `report_checks -format json`
  against the clock's waveform, and `sta::redirect_string_begin/end`.

## Flow: power grid at 40 % utilisation
- Symptom: pdn stopped with PDN-0185.
- Cause: at 40 % the core is about 53 um wide, too narrow for the platform's TopMetal2 straps
  (40 um of strap at a 13.6 um offset).
- Fix: CORE_UTILIZATION = 15, a 129 um die.

## Controller's kit cells in the regulation bench
- Symptom: the reg bench at tt and 50 uA with the controller as netlist/ctrl_cells.sp did not
  finish within the bench's 30 minutes; run by hand it took 1957 s at tt and 2121 s at ff_hot,
  against 304 and 328 s with the RTL.
- Cause: 848 kit transistors beside the rail's 223. The time points rose only 1-2 %, but
  ngspice evaluates every OSDI device at every Newton iteration, so an iteration cost 5.6 times
  as much. A flop that does not switch costs as much as one that does.
- Fix: the regulation runs keep the RTL, and at 50 uA the reg bench adds the cells' own
  regulation current at the corner, from a 40-clock run of the cells alone (design reference,
  "Controller's cells in the regulation bench"). A replay of the cells on the rail's waveforms
  through the whole run agreed as well but cost as much as the rail run again.

## Timestep too small: the cause
- Symptom: the stops of the three notes above, and a held-out plain regulation deck (ideal
  supply and 0.2 ns clock, no breakpoints) that stopped at ss_cold 3.4 ns after a rising edge.
  Every stop came while the comparator decided, and each moved or vanished with any small change
  to the deck.
- Cause: a deck of the comparator alone, fed as in the rail (fb from the divider on a 2.0 V
  +-8 mV sine, vref_f from refrc, the clock through 2 kohm) and with no XSPICE device, stopped in
  6 of 9 runs of 40 us at tt and ff_hot, each about 1.06 ns after a rising edge, with the step
  cut to 6.25e-22 s and "trouble with node ckc". With `set ngdebug` every retry of the step
  reports "node ckc is nan": the solution vector holds NaN, and ckc is only the first node
  tested. Two things combine.
  1. The step before the stop was 0.2 ns, taken while the latch's outputs sat near the trip
     point (o1 and o2 at 0.70 V, 5 mV apart). A step that much longer than the latch's
     regeneration time leaves the Newton system nearly singular in the latch's differential
     mode, so an iterate lands far outside the rails, where a device model overflows.
  2. ngspice retries a rejected step from the failed iterate, and the kit's OSDI models (PSP
     transistors, r3_cmc resistors) take their terminal voltages from that vector, with none of
     the prediction from past points that the built-in devices make. Once it holds NaN, every
     retry is NaN, down to the least step.
  The threshold is sharp. A step limit of 0.3 ns stopped all three ff_hot runs, and 0.25 ns ran
  nine of nine at tt, ss_cold and ff_hot but stopped four of four at ff with 1.32 V and -20 C,
  the fastest comparator in the specification's range. 0.2 ns ran all four there, 800 decisions
  each. 40 fF more on each latch output (a longer regeneration time) ran nine of nine at 0.5 ns.
  itl4 of 10, 20 or 50 stopped at the same time point, so the overflow comes within ten
  iterations. The controller's d_cosim device is not needed, and the bridge delays and loads of
  the first fix only moved the stop.
- Fix: not in the circuit. The 40 fF that would make 0.5 ns steps safe cost about 1.4 uA of
  supply at tt, and the comparator is already over its current budget. Every transient of the
  rail now runs with a step limit of 0.2 ns (`.tran 0.5n T 0 0.2n`), and the breakpoints are
  gone. The regulation deck at tt and 50 uA then takes 82590 time points against 91990 with the
  breakpoints, for the same figures (2.0002 V, 42.39 % against 42.42 %, 196.9 uA against
  196.8 uA; `signoff sim` of copies of both decks on the same tree). The datasheet gives the
  same limit to integrators, and the plain bench (benches/plain.sp: ideal supply and clock, no
  breakpoints, 40 clocks of regulation at 50 uA) runs at every corner under the row
  plain_shots.

## Regulation benches: the divider started from 0 V
- Symptom: the model's ripple at ss_cold was 26.5 mV against 34.6 mV from the ripple bench
  (`signoff sim signoff/dogpump.toml ripple --corner ss_cold`, step-limited fixture), with the
  shots of both agreeing clock by clock.
- Cause: the regulation fixture pre-charged vout from 0 to 2.0 V at the start with every other
  node at 0 V. The compensated divider shares such a step in the ratio of its capacitances, so fb
  started about 15 mV below half of vout at the slow corners and settled with a time constant of
  about 3 us, while the window opens 3.1 us in. Read as vout - 2 (fb - vref_f), the trip fell from
  2012.4 mV at clock 40 to 2001.0 mV at clock 230, so the bench's peak came early in the window and
  its trough late. The reg bench's mean at the slow corners carried the same drift.
- Fix: the fixture holds the divider's string at its shares of 2.0 V through switches until pd
  falls, as it holds vref_f. fb is then within 0.04 mV of half of vout from 0.2 us on (divider
  alone at ss_cold), and the ripple bench gave 28.2 mV at ss_cold and 27.2 mV at ss_hot, where
  the whole run of d7c251e had given 34.5 and 31.9 mV.

## Held-off gate generator never pumped
- Symptom: on paper, a first held-off gate for M4's S6 from a second boost2x whose input was
  held high in 3x: its output would stay near vdd - Vt instead of 2 vdd.
- Cause: a boost2x output reaches 2 vdd only after its input has toggled, because the pump cap
  is charged in the other phase. A held input never charges it, and an S6 gate at vdd - Vt
  conducts with n1 at 2 vdd.
- Fix: held-off S6 gates come from level shifters on vhh, the higher of the slice's two 2vdd
  clocks, which toggle in every shot of either gear.

## Level shifter's output kicked below vss
- Symptom: rail bench at tt on the schematic: 3.10 V drain to source on the level shifter's
  load PMOS (xdut.xcore.xa.xl2.xp1) at 11.18 us.
- Cause: the unbuffered shifter's output rose through its weak load while S3 already pulled B
  down, and B's fall coupled through S6's gate-drain capacitance pushed the output 0.46 V below
  vss.
- Fix: an inverter on vhh drives the output from the shifter's strong side.

## Shift into 2x delivered two shots at once
- Symptom: rail bench at tt on the schematic, step to 1.32 V: vout 2.074 V at the down-shift,
  24 mV over the 2.05 V band. A review run gave 13.7 pC a slice on that decision at ff_hot,
  against 5.2 pC in steady 2x.
- Cause: C2's bottom was parked in the slice's first 2x shot, which was therefore a whole 3x shot
  through M3, and M4 delivered n1 at 2 vdd in the idle right after it.
- Fix: C2's bottom rises with the gear in the idle while M2 still joins n1 and n2, and M4
  switches only from the slice's second shot (doc/design.md, Gear changes in the slice).

## Supply comparison stopped the rail
- Symptom: `signoff sim signoff/dogpump.toml reg --corner ff_hot --at iload=50u` on the schematic
  stopped with "timestep too small" at 2.1333 us, 8.3 ns after a rising edge, where ckc rises.
  The same deck with sup tied high through a resistor ran through.
- Cause: the first supply comparison decided on one ckc edge in four through a dynamic
  divide-by-4 and a StrongARM with 0.15 um latch devices; its regeneration and kicks were far
  faster than the 0.2 ns step limit allows.
- Fix: a continuous-time comparator on the divider tap, latched on ckc by static logic.

## Output ripple over 50 mV in 2x
- Symptom: ripple bench at ff_hot on the schematic: 51.3 mV with 250 pF on vout.
- Cause: in 2x both slices fire on every low, about 9-10 pC a decision at 1.32 V.
- Fix: 140 pF of hv gate in the reservoir instead of 105 pF (Ctot about 285 pF).

## Bypass discharged vout into vdd on a warm restart
- Symptom: at ss_cold a 60 ns pd pulse in regulation took vout from 1.86 V to 1.42 V during the
  start-up hold (a rail deck with the pulse, commit 6a4d574).
- Cause: the bootstrapped NMOS bypass conducts both ways, and it was enabled with vout above vdd.
- Fix: outstage turns the bypass on only after a sense circuit has seen vout below vdd. It trips
  36-86 mV below vdd, draws current only during the hold, and a latch keeps the bypass on once
  set.

## Stack node lifted above vdd as pd fell
- Symptom: 1.46 V source to bulk on xdut.xno.xsb.xn2.xna at ff, 1.32 V and -20 C, with a 300 ns
  pd pulse in regulation.
- Cause: pdb was the top input of nov_nand3. When its gate rose over a floating stack node, the
  channel filled from that node and lifted it.
- Fix: pdb at the bottom of the stack, the window above it, the dead-time input at the top.
  With the window at the top the node went to -0.21 V when the dead-time input fell.

## Floating node in the bypass enable latch
- Symptom: 1.49 V drain to source on a thin-oxide PMOS of the new outstage latch at ff, -20 C.
- Cause: two series PMOS gates rose together over a floating middle node, which then sat above
  vdd while the bypass pulled vdd down.
- Fix: one weak keeper (0.3/1 um, gate go) replaces the stack.

## Efficiency moved with the window's start
- Symptom: 0.27 points between 200-clock windows starting 20, 30 and 40 clocks after the
  pre-charge opens, at ff_hot (commit 6a4d574).
- Cause: the energy stored on vout's capacitance over the window was left out.
- Fix: 1/2 C (V1^2 - V0^2) is added, with C measured at the run's corner (benches/model/output.sp).

## Flying caps drawn too small
- Symptom: the 36.5 um cap array came out 63 um wide instead of 76 um, and Magic only printed
  "Capacitor width must be <= 30.0" on stderr.
- Cause: Magic's cap_cmim generator limits each side to 30 um by default, although the kit allows
  up to 5625 um^2 a MIM (rule MIM.g).
- Fix: `wmax 40 lmax 40` with the unit's parameters; lvs then reads 36.5 um.

## TopMetal1 spacing between the slices
- Symptom: four TM1.b errors (1.64 um) at y = 83 um after slice b was moved down.
- Cause: the TopMetal1 top plates of the two slices' flying-cap arrays were closer than 1.64 um.
- Fix: slice b's row at 90.55 um, 2.0 um between the arrays.

## Supply comparison: first cut
- Symptom: 2.0 uA at tt deciding on every clock; thresholds that moved 6.5 mV with the ramp
  speed; 27 nA through the string in pd at ff_hot.
- Cause: each decision refilled the input pair's channel (about 25 fC); the rhigh string's body
  capacitance to ground made the tap lag; a single cut-off NMOS leaked.
- Fix: the second cut is a continuous-time comparator (no decision charge), a top cap on the tap
  sized against the string's body capacitance, and a stack of two cut-off devices.

## Model capacitance run negative at ss_hot
- Symptom: the model bench at ss_hot fitted a negative top-plate parasitic Cs1 at the 'after'
  bias (n1 at 1.94 V), and the open-loop and regulation rows could not be judged there.
- Cause: the capacitance deck is an AC run about an operating point, in which the 2vdd clocks are
  not pumped, so vhh sat near vdd. The held-off S6 of M4, gated from vhh with its source on n1,
  was then half on against S3 and its channel loaded n1.
- Fix: the deck holds each slice's vhh at 1.9 vdd, its running level, as the open-loop deck
  starts it.

## Bench runs that stopped once shortened
- Symptom: the bootsw bench, started near its running levels with .ic for 16 clocks a gear,
  stopped at ss_hot with "timestep too small" on the non-overlap block's pdb 105 ns in. The
  supply comparison's bench with a 1 ns step limit read its upper threshold one ramp step low at
  ff_hot, and sup moved 41 ns after the deciding clock edge.
- Cause: the start from .ic moves every logic node in the first clocks at once. With 1 ns steps
  the flop of the supply comparison is stepped across its own regeneration.
- Fix: the bootsw bench holds its step to 0.2 ns, and the supply comparison's bench to 0.5 ns,
  where its thresholds and hysteresis read as with 0.2 ns.

## Gear gates kicked past a rail
- Symptom: lv_overstress at 1.458-1.532 V in the rail bench, on stack nodes of the gear logic in
  the non-overlap block: nor2 gates of the park logic as the gear rose, and the S3 nand2 of M4
  as the pd pulse cleared the gear. Narrower lower devices took ss_cold only from 1.555 to 1.532 V.
- Cause: in these gates the edge that kicks the stack node always follows the other input's
  turn-off, because park rises on p2 and park4 falls after pd has taken p1 low. The middle node
  then floats, and the 1.32 V supply leaves 0.13 V for the kick.
- Fix: those gates have no stack node. Each passes the complement of its other input through a
  single device (nov_nand2_pass, nov_nor2_pass), the gb devices of the park latches are 0.25 um,
  and the parked latch's lower inputs are reordered. The block's worst pair fell to 1.437 V. The
  rail's worst pair is now the series pull-up of the supply comparison's output gate, kicked as
  pd rises (1.499 V at ss_cold): still open.

## Held-off S6 leaking at ff_hot
- Symptom: held-off copies of M4 and M2 with d at 2 vdd drew 63 and 79 nA from d at ff_hot on the
  drawn core, against 50 nA (1 % of the 5 uA load).
- Cause: vhh, the level shifters' supply, averages about 2.38 V at ff_hot against 2.64 V on d, so
  the held S6 (4 um by 0.5 um) sat in weak subthreshold at 85 C. A wider S6 leaked more than in
  proportion, and a wider S6 in M2 pulled vhh lower and raised M4's leakage.
- Fix: S6 of M4 at 4 um by 0.75 um and of M2 at 3 um by 0.8 um, in the schematic and the drawn
  core: 28.6 and 24.9 nA at ff_hot in the first bench run, 30.5 and 25.8 nA in the whole run of
  commit 0666b21.
