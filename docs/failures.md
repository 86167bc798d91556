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
