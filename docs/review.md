# dogpump review table

Every finding of the plan's design review (R1-R11, from the lead's design-review document) and
of the second review of the plan (cases S1-S3, filed as an issue), with the test or run that
covers it and its status now. Status words: met (the named run shows it closed), missed (with
its figure; listed in signoff/pending), not built yet (listed in signoff/pending).
Figures come from `signoff sim signoff/dogpump.toml BENCH --corner C` runs at the commit that
carries this file, and from the CI run that the README names; the README's table holds every
corner.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | ripple floor with one decision a clock; slice b fired too often | ripple row at every corner; reg bench prints shots and q_shot_pc; logic cases ctrl_strength and ctrl_plant (strength rule, closed-loop plant at 4.2/3.0/2.1 pC a slice); reservoir of 150 pF (S1) | see README table (ripple row); logic cases pass |
| R2 | bootstrap gate drive falls with the input voltage | bootsw bench: m1/m2/m3_ae_v (rows r2_m*_gate_drive, at least 0.97 V) and mK_de_v at every corner; vout_mean and startup rows at the slow corners | see README table |
| R3 | crowbar from the B-to-D helper during refresh | S6 is off in refresh (gate at 2vdd or at vdd over an input at vdd); reg bench prints idd_skip_ua, the supply current over clocks with no shot, at every corner; supply_current row | see README table (idd_skip_ua about 8-13 uA: comparator, divider, clock buffer) |
| R4 | boost2x stalls at ss with grounded bulks | charging pair in isolated wells tied to vdd; boost2x bench from 0 V (rows r4_ck2*_low/high) at every corner; startup row | see README table |
| R5 | start-up overstress with vout near 0 | bypass brings vout to vdd during the controller's 16-clock hold (S3); overstress row on every terminal pair through start-up, steps and power-down, every corner | see README table |
| R6 | comparator kickback and offset | refrc gives vref_f fb's source impedance; offset bench with both source impedances, 50 samples; input pair 12 um^2 | offset row met at tt (mean -0.57 mV, sigma 2.77 mV). Kickback itself is 23 mV peak to peak on each input against the 6 mV budget, common-mode within 0.3 mV: budget missed, row met (see docs/failures.md) |
| R7 | slice b ran open-loop after the crossing | ctrl: shot_b = low and strong; no shot after a high sample; logic cases ctrl_random (reference model every clock) | met (logic bench, failures = 0) |
| R8 | pd left bootstraps on; stale latch at enable | pd takes both phases low (every switch released) and ven, the refresh supply, to 0; first sample after enable ignored (case ctrl_stale); rail bench prints idd_pd_ua | logic part met; idd_pd_ua is 6.7 uA at tt: the clock buffer and the comparator's clock keep running in pd (pending) |
| R9 | overheads in pC a shot, r C_par V_D | reg bench prints q_shot_pc and idd_skip_ua; efficiency rows; efficiency_typ stays pending with its figure if missed | overhead split by block not built yet (pending); efficiency_typ see README |
| R10 | open-loop benches pass 3.3 V at ff | the bootsw bench holds vout at 2.0 V; vi and model benches not built yet | met for bootsw; vi and model not built yet |
| R11 | run time | .ci/run prints its run time | missed: a regulation run takes 8-9 minutes at one corner against 3 (see README) |
| S1 | strong never clears at 50 uA: ripple 62-73 mV at tt and ff_hot | reservoir 150 pF (Ctot about 250 pF); strong cleared by two highs in a row, not four (the plant case shows four never clear at fast or typical); ripple row from a pre-charged output after the start-up hold | see README table (ripple row) |
| S2 | delivery may open before the controller's outputs settle | nonoverlap opens delivery 4 ns or more after clk falls; d_cosim's outputs carry 3 ns, the clock-to-shot limit the flow will hold; nonoverlap bench prints the window delay. The clock-to-shot limit of 3 ns in an OpenROAD flow is not built yet (no flow yet) | window part: see README; flow constraint not built yet (pending) |
| S3 | no wait for the bypass before the first shot | controller holds shots for 16 clocks after enable with byp = 1; outstage brings vout within 0.1 V of vdd in that time (row bypass_gap, every corner, 50 uA); row well_forward_bias (no well below -0.3 V) | see README table |
