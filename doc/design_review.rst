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
