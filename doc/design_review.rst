Design review
=============

The plan was reviewed before the first circuit and again before the drawn core, the model and
the flow. Each finding below is a failing case worked through the plan by first-order arithmetic,
with its severity (high: a row of the specification or a device rating fails; medium: a budget
or a check loses its margin or its reach), the fix taken or the reason for none, and the test or
run that covers it. Later findings of the same kind are added at the end. Status refers to the
whole run named in the README; "open" items stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - One decision a clock: ripple is about (S + Iload/f)/Cout, 50 mV at ss and 75 mV at ff
       into 100 pF; firing both slices after two lows gave 80-110 mV at ff and tt.
     - high
     - Reservoir on vout inside the rail; slice b only while the controller's strength state
       is set.
     - ripple row at every corner; reg bench prints shots and q_shot_pc; logic cases
       ctrl_strength and ctrl_plant.
   * - R2
     - Bootstrap gate drive is Vdd - (1 - r) V_D, so with r = 0.75 M3 ends its transfer below
       threshold at ss_cold and two slices deliver 1.8 pC against 2.5 pC.
     - high
     - r of at least 0.96; end-of-transfer overdrive of at least 0.15 V at ss_cold.
     - bootsw bench, rows r2_m1/m2/m3_gate_drive (at least 0.97 V) at every corner; vout_mean
       and startup at the slow corners.
   * - R3
     - The helper joining B to D with its gate on A conducts while C_B is refreshed: a crowbar
       of about 0.2 mA at tt.
     - high
     - That helper is an hv PMOS with its n-well on D, off in refresh (2vdd clock or 0/vdd
       phase on its gate).
     - reg bench idd_skip_ua (skip-only supply current) at every corner; supply_current row.
   * - R4
     - boost2x with grounded-bulk charging devices loses 0.25 V to body effect at ss and
       stalls near 0.5/1.5 V.
     - high
     - Charging pair in isolated wells tied to vdd.
     - boost2x bench from all nodes at 0 V, rows r4_ck2_low/high and r4_ck2b_low/high;
       startup row.
   * - R5
     - Start-up from vout = 0: M3's gate to source reaches 3.6-4.1 V at ff_hot and tt.
     - high
     - Start-up bypass brings vout to about vdd before the first shot (S3).
     - overstress row (rail bench, every terminal pair, every time point) at every corner.
   * - R6
     - Comparator kickback on fb against a stiff vref: 18-55 mV one-sided error at vout; a
       4 um\ :sup:`2` input pair gives 8 mV at 3 sigma.
     - high
     - refrc gives vref_f fb's source impedance; C_top = C_bottom of at least 2 pF; input pair
       12 um\ :sup:`2`, latch NMOS 1 um\ :sup:`2`.
     - offset bench with both source impedances, 50 samples (cmp_offset); vout_mean at ff_hot
       and 5 uA.
   * - R7
     - "shot_b = low and prev_low, or not ready" ran slice b open-loop for 8 clocks: +0.25 V
       at 5 uA, n2 near 3.1 V at ff_hot.
     - high
     - shot_b = low and strong; no shot after a high sample.
     - logic case ctrl_random (reference model every clock); cocotb bench on the model's
       plant at every corner; rail bench overstress row.
   * - R8
     - pd left bootstraps on, so vdd leaked into the discharged output; a stale latch result
       could raise ready with vout near 0.
     - medium
     - pd releases every bootstrap and holds every switch off; the first sample after enable is
       ignored.
     - logic case ctrl_stale; reset test (pd pulses of every length and phase); pd_state row
       (nonoverlap); rail bench idd_pd_ua.
   * - R9
     - Overheads budgeted in uA at ff_hot only, without the charge each boost takes from D;
       the 45 % stretch fell to 40-44 %.
     - medium
     - Overhead budget in pC a shot at each corner, with r C_par V_D written out.
     - reg bench q_shot_pc and idd_skip_ua; efficiency rows; the model bench prints q_ovh_pc and
       i_fixed by block (clock path, comparator, divider, controller) at every corner.
   * - R10
     - Open-loop benches at ff take vout to 3.1-3.7 V; internal nodes pass 3.3 V and fb would
       pass the thin-oxide rating.
     - medium
     - Those benches hold pump and drivers only, with vout forced or loaded, as
       characterisation.
     - bootsw bench holds vout at 2.0 V; the model bench's open-loop deck and make vi hold
       pump core, drivers and non-overlap only, vout forced (benches/model/openloop.sp).
   * - R11
     - Run time of about 230 core-minutes would pass CI's 120 minutes on two cores.
     - high
     - Whole signoff run budgeted at 150 core-minutes.
     - .ci/run prints the run time and each bench's simulation time.
   * - R12
     - Efficiency at ff_hot loses about 2.7 points to the controller's flops and 1.5 points to
       wire loads and extracted plates; the controller's clock runs in power-down.
     - medium
     - Controller clocked from the pd-gated clock, start-up flops clock-gated once ready,
       its current measured early; 40 % design target at ff_hot.
     - ctrl_supply row (ctrlpower bench, the controller's kit cells at tt, 5 uA); efficiency
       row on the extracted core; idd_pd_ua of the rail bench; the model bench's i_fixed counts
       the cells. Open: the reg bench still runs the controller as RTL, because the cells made a
       run 6.5 times longer (by hand with the cells: 41.5 % at tt, 36.0 % at ff_hot; pending:
       ctrl_cells_power).
   * - R13
     - The extracted core, the model's block runs, the flow and the controller's cells reach
       275-435 core-minutes.
     - high
     - xtrtol = 7, a shorter rail timeline, cocotb inside the model bench, the controller's
       cells only where they are counted, per-bench times printed.
     - .ci/run's run time and per-bench table: 116.5 core-minutes with the drawn core, the
       model at four corners, the flow and the planted faults (README's run).
   * - R14
     - Magic's deck has no device for the isolated tub, so a ring on the wrong net passes lvs
       and clamps n1 on silicon; the tub capacitance is never extracted.
     - high
     - Each switch's hv PMOS helper in its own ring; a project check of the remaining rings;
       tub capacitance carried in the rail.
     - pumpcore's lvs (signoff/pumpcore.toml); ring_check row with the planted fault
       wrong_ring; the tub capacitance as fixed capacitors in the rail (design reference,
       Layout of the core). The rings that hold no device stay a 'tool:' row in signoff/pending.
   * - R15
     - rail_post.py stopped on any plain C or R inside a block, so a wire-loaded or extracted
       rail gives no figure.
     - high
     - The script passes over plain C and R elements.
     - tests/test_measure.py (its synthetic deck holds a plain C and R in a block); the rail
       bench with the comparator's wire loads.
   * - R16
     - A model fault of one flying-cap unit left open fails no model row, since the model
       measures C from the same netlist; the step lacks the bootstrap charge term.
     - medium
     - The model's fault breaks an assumption the fit cannot absorb; a bootstrap charge term
       from the bootsw run; the capacitor fault aims at pumpcore's own row.
     - model_openloop met at every corner (-0.24 to +0.19 %); planted fault weak_p2b_buffer
       (switches turn off after the plates move) fails it at tt, ss_cold and ss_hot. No capacitor
       fault is planted: with one C1 unit open in each slice
       (both slices share one netlist) the schematic's open-loop current fell from 109.3 to
       88.7 uA at tt and from 76.5 to 63.2 uA at ss_hot, still above core_current's 55 uA. The
       circuit fault planted instead is short_dead_time (nonoverlap).
   * - S1
     - strong never cleared at 50 uA with "four highs": ripple 62-73 mV at tt and ff_hot.
     - high
     - 150 pF reservoir; strong cleared by two highs in a row.
     - ripple row at every corner; logic case ctrl_plant.
   * - S2
     - Delivery could open before the controller's outputs settle.
     - high
     - Delivery opens at least 4 ns after clk falls; the controller's outputs carry 3 ns in
       d_cosim, the limit its flow must hold.
     - window_delay row, measured from ckc, the controller's clock; ctrlpower prints the
       kit cells' clock-to-shot delay (tcq_ns); flow rows shot_a_delay and shot_b_delay (1.09
       and 1.03 ns at the slow corner, routed).
   * - S3
     - The first shot came before the bypass had brought vout near vdd.
     - high
     - 16-clock hold with the bypass on.
     - bypass_gap row; well_forward_bias row.

The gear
--------

The plan's gear section was reviewed before any circuit of it (R17 to R21). The circuit built
from it was then reviewed before its layout by a reader who had no part in it, from the
specification, the plan and the netlists, by first-order arithmetic and short runs of its own
(G1 to G5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - First 3x shot after an up-shift: with C2's bottom low in 2x, n2 parks near 2.1 V and the
       first 3x shot lifts it to 3.32 V at ff_hot.
     - high
     - C2's bottom is high in 2x (driven by p2 OR gear); an up-shift lowers it in the idle
       before M2 closes.
     - rail bench through both gear changes at every corner: overstress and lv_overstress
       rows, which name the worst terminal pair.
   * - R18
     - Choosing 2x by the 3x duty never selects it at 50 uA; the efficiency rows pay for the
       gear and gain nothing.
     - high
     - The supply decides: supcmp allows 2x above its threshold; in 2x both slices fire on every
       low; three lows in a row shift up; 64-clock hold after an up-shift.
     - reg at 50 uA in 2x at tt and ff_hot (efficiency rows, gear printed); ctrl_supply at
       tt in 2x; logic cases ctrl_gear.txt; supcmp rows.
   * - R19
     - Growing C1 alone raises n2 in every 3x shot to 3.34 V at ff_hot with C1 = 12 pF.
     - high
     - C1 and C2 are equal, 8 pF each (four 2 pF units).
     - overstress row at every corner; ripple row.
   * - R20
     - A 5 to 50 uA step in 2x at ss_cold droops 40-47 mV before the up-shift lands.
     - medium
     - The supply threshold keeps the slow corners in 3x; where 2x is allowed it carries
       50 uA on its own.
     - rail bench load steps in both gears at every corner: rows gear_band_low and
       gear_band_high (1.95 to 2.05 V).
   * - R21
     - A switch held off by the gear leaves its S6 on: a 0/vdd gate with n1 at 2 vdd on its
       source conducts from n1 through S3 (about 1 uA a slice at ss_cold).
     - high
     - The S6 gates of M2 and M4 come from level shifters that swing 0 to vhh, a DC node near
       2 vdd (the higher of the slice's two 2vdd clocks).
     - bootsw bench, copies of M4 held in 3x and M2 held in 2x with d at 2 vdd: rows
       r21_hold_m4 and r21_hold_m2 (at most 50 nA, 1 % of the 5 uA load).
   * - G1
     - A shift into 2x delivered a whole 3x shot and, in the idle after it, M4's 2x charge: 13.7
       pC a slice at ff_hot on one decision, against 5.2 pC in steady 2x (+74 mV seen in the
       rail bench at 1.32 V).
     - medium
     - C2's bottom rises with the gear in the idle while M2 still joins n1 and n2, so the
       first shot delivers only what n2 holds above vout; M4 switches only from the second
       shot.
     - rail bench, supply step to 1.32 V at every corner: row gear_band_high.
   * - G2
     - Steady 2x ripple at ff_hot: both slices fire, 10.4 pC a decision into 250 pF, 51.4 mV
       against the 50 mV design target.
     - medium
     - Reservoir from 105 to 140 pF of hv gate (Ctot about 285 pF).
     - ripple row at every corner, design target 50 mV.
   * - G3
     - 2x capacity at the lower supply threshold at ss_hot: 63.2 uA at 1.14 V, and 52.7 uA at
       the threshold less its 3-sigma offset, against 65 uA.
     - medium
     - Both thresholds about 15 mV higher (lower threshold near 1.15 V).
     - pumpcore row core_current_2x (two slices in 2x at 1.15 V, at least 65 uA, drawn
       core); supcmp rows and its mismatch row.
   * - G4
     - "Third low in a row" reads a normal skip pattern as a shortfall where a 2x shot is under
       1.5 Iload/f, so near the threshold at ss_hot the gear would cycle every 64 clocks.
     - low
     - None taken: no corner sits there, and G3's higher threshold narrows the range. A
       five-low rule would slow the response to a real shortfall.
     - rail bench prints gear_changes at every corner.
   * - G5
     - The first 3x shot after an up-shift delivers about 1.5 pC a slice, because M2 has about
       1 ns to join n1 and n2 before the window opens.
     - low
     - None taken: the response to a shortfall is one clock later; overstress is unaffected.
     - rail bench load steps and supply step to 1.08 V: rows gear_band_low and
       gear_band_high.
   * - D1
     - The datasheet counted a pd pulse as regulation, called power-down current leakage at any
       supply, and gave no pd rule for power-up.
     - medium
     - Datasheet rows and text corrected; closed.
     - None; the reset test applies pd pulses only.

Status of the gear's findings in the whole run of commit 0666b21:

- R17: overstress met at every corner (3.011 to 3.066 V). lv_overstress is open at tt, ss_cold
  and ss_hot (1.4663 to 1.5087 V). The worst pair is no longer in the gear's path but in the
  supply comparison's output gate as pd rises; the non-overlap block's gear gates stay under
  1.437 V.
- R18: efficiency met, 48.56 % at tt and 45.84 % at ff_hot in 2x, 47.18 and 46.50 % at the slow
  corners in 3x; ctrl_supply 4.70 uA; logic cases and supcmp rows met.
- R19: overstress and ripple rows met at every corner.
- R20: gear_band_low and gear_band_high met at every corner (1.9834 to 2.0345 V).
- R21: r21_hold_m4 and r21_hold_m2 met at every corner, 30.5 and 25.8 nA at ff_hot, after the
  S6 of M4 and M2 were lengthened.
- G2: the ripple row is met; ff_hot reads 50.93 mV in 2x against the 50 mV budget, open.
