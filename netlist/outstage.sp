* outstage: output reservoir and start-up bypass
*
* Reservoir: about 150 pF on vout inside the rail, so that Ctot (with the 100 pF load) is
* about 250 pF. With one decision a clock the ripple is about (S + Iload/f)/Ctot: a double
* shot at typical (2 x 2.8 pC) or one shot at ff_hot (3.7 pC) plus 2.5 pC of load stays
* under 35 mV, leaving room for the supply square wave (ripple row, 60 mV).
* Bypass: while en (the controller's 16-clock start-up hold) is high, a switch joins vdd to vout
* so the pump starts from vout = vdd, not 0 (finding R5: M3's gate to source would pass 3.3 V).
* The bypass is an NMOS with its gate driven to 0 when off and to about 2vdd (a bootstrap on en)
* when on. With its gate at 0 it blocks both ways whatever vout is (0 in power-down, 2.0 V in
* regulation), and it has no well to switch. (A PMOS bypass with an n-well following
* max(vdd, vout) stalled the start-up: while vout crossed vdd neither well-switch device was
* on, the n-well sagged to 0.7 V and the PMOS joined vout back to vdd; see doc/failures.md.)
* Ports: vdd vss vout en (en: 0/vdd, high = bypass on; rises with the start-up hold)
.subckt outstage vdd vss vout en
* Reservoir, MOS part: hv NMOS gate on vout (thick oxide: 2.1 V is within its rating),
* 48 x 50u/10u at about 4.4 fF/um^2 = 105 pF; long L keeps its series resistance negligible
* at 20 MHz.
XMr vss vout vss vss sg13_hv_nmos w=50u l=10u m=48
* Reservoir, MIM part over the MOS part: 5 x 75 um square at 1.5 fF/um^2 = 42 pF.
XCr1 vout vss cap_cmim w=75u l=75u
XCr2 vout vss cap_cmim w=75u l=75u
XCr3 vout vss cap_cmim w=75u l=75u
XCr4 vout vss cap_cmim w=75u l=75u
XCr5 vout vss cap_cmim w=75u l=75u
* en buffered (drives the boost cap's bottom plate) and inverted (sg13_lv: vdd only)
XIe1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XIe2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XIe3 enx enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XIe4 enx enb vss vss sg13_lv_nmos w=2u l=0.13u
* Boost cap: gt sits at vdd while en = 0 and rises to about 2vdd with en. 6 pF against about
* 0.8 pF of bypass gate and switch junctions: the gate gets about 1.85 vdd.
XCbt gt enx cap_cmim w=63u l=63u
* Refresh of gt to vdd while the bypass is off: PMOS gated by the bypass gate gn (0 when off,
* gt when on, so it is off while gt is boosted); n-well on gt, the higher side. 8 um charges
* the 6 pF from 0 V within 100 ns; while gn follows gt up through Px it is on for about a
* nanosecond and costs gt some 20 mV.
XPc gt gn vdd gt sg13_hv_pmos w=8u l=0.5u
* Gate switch: gn = gt while en = 1 (enb = 0); Vsg reaches 2vdd, so L = 0.5 um (hv PMOS rating).
XPx gn enb gt gt sg13_hv_pmos w=12u l=0.5u
* Gate pull-down: gn = 0 while en = 0; drain up to 2vdd, gate 0/vdd.
XNx gn enb vss vss sg13_hv_nmos w=2u l=0.45u
* Bypass NMOS: vdd to vout with its gate at about 1.9 vdd. Gate to source reaches 2vdd while
* vout starts from 0, so L = 0.6 um (HV rating above 2.5 V). Grounded bulk: body effect at
* Vsb = vdd costs about 0.25 V but the gate is 0.85 vdd above vdd. Sized in a bench of the
* block at ss_cold (250 pF and 50 uA from 0 V, 800 ns of hold): 200 um with a 3 pF boost
* cap left 137 mV to vdd.
XNb vdd gn vout vss sg13_hv_nmos w=250u l=0.6u ng=50
.ends outstage
