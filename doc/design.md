# dogpump design reference

dogpump makes a regulated 2.0 V rail from the 1.08-1.32 V core supply. Two equal slices of a
two-stage charge pump with bootstrapped-gate transfer switches (San, Kobayashi et al., circuit 2)
drive one output. A StrongARM comparator compares half the output with the 1.0 V reference on
every rising clock edge, and the controller fires slice a on each low sample and slice b with it
while its strength state is set. The clock is 20 MHz.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08-1.32 V | core supply; every block draws from it |
| vss | ground | 0 V | substrate and ground |
| clk | input | 0/vdd, 20 MHz | clock; the comparator decides on the rising edge, the controller samples on the falling edge |
| vref | input | 1.0 V | reference, high impedance (filtered inside the rail) |
| pd | input | 0/vdd | power-down, active high: all switches released, clock stopped, output discharged |
| vout | output | 2.0 V | the regulated rail, 5-50 uA into 100 pF |
| ready | output | 0/vdd | the output is in regulation; stays high until pd |

## Operation

Each slice is a chain vdd, M1, n1, M2, n2, M3, vout with flying caps C1 on n1 and C2 on n2.
In phase p1, the slice's idle state, C1's bottom is high, n1 sits near 2 vdd and M2 moves charge
into n2. A shot is one p2 interval in the clock-low half: C1's bottom falls and M1 refills n1
from vdd, while C2's bottom rises, lifts n2 by vdd and M3 delivers into vout. The phases never
overlap, so no switch pair conducts back.

Each transfer switch is an hv NMOS whose gate sits on the top plate A of a bootstrap cap C_B.
While the switch is off, C_B is charged to vdd (A to ven through S1, its bottom B to vss through
S3). To turn the switch on, S6 joins B to the switch's input d, so A rises to about d + vdd and
the gate drive is vdd whatever the input voltage. The switch sits in an isolated p-well whose
well and nBuLay tub are tied to d. Gate to bulk is then the boost alone, the body diode points in
the pumping direction and there is no body effect. The 2vdd clocks that drive S1 come from one
cross-coupled generator (boost2x) a slice.

The comparator's SR latch holds each decision until the next rising edge, and the controller
registers it on the falling edge. The non-overlap block opens the delivery window at least 4 ns
after clk falls, past the controller's clock-to-output delay, and closes it at the next rising
edge, so a shot's charge has landed before the next decision.

Start-up: when pd falls, the controller holds shots for 16 clocks while an NMOS bypass with a
bootstrapped gate brings vout to within a few mV of vdd. M3's gate to source would otherwise pass
the device rating with vout near 0. Slice b fires with slice a until ready.

Power-down: pd forces every phase low and ven to 0, so every bootstrap is released and every
transfer switch is off, stops the clock of the comparator and the window logic, and turns on the
divider's discharge switch, which empties the output without a clock.

## Regulation and ripple

With one decision a clock the output's peak to peak is about (S + Iload/f)/Ctot, where S is the
largest charge the controller fires at once. A 150 pF reservoir inside the rail (hv MOS gate
capacitance under a MIM array) makes Ctot about 250 pF with the load. The controller's strength
state sets how much fires at once: slice b joins slice a after three low samples in a row and
leaves after two high samples in a row. At the fast corner one slice carries 50 uA, so slice b
stays off there, and at the slow corners both fire.

## Pump core

| block | contents | notes |
|---|---|---|
| pumpslice | flying caps C1 and C2 (four 2 pF cap_cmim units each), four bootsw, one boost2x, two lvlshift | M1 from vdd to n1 (L 0.45 um), M2 from n1 to n2, M3 from n2 to vout and M4 from n1 to vout (L 0.6 um, since their gates reach d + vdd) |
| bootsw | transfer switch M in an isolated p-well on d, bootstrap cap C_B, refresh switch S1 (isolated well on ven), bottom-plate switch S3, joining switch S6 (hv PMOS, n-well on d) | S6's gate is the 2vdd clock for M3, the 0/vdd phase for M1 and a level shifter's 0/vhh output for M2 and M4, so S6 is off during refresh and in a held-off gear and no crowbar runs from d to vss |
| boost2x | two buffers, two 1.54 pF pump caps (each four 16 um units), cross-coupled hv NMOS pair in an isolated well on vdd, vhh selector (two hv PMOS and a 0.2 pF MIM) | outputs swing from vdd to about 1.94 vdd; the isolated well avoids the body effect that stalls it at ss |
| lvlshift | cross-coupled hv level shifter on vhh with an output inverter | drives a held-off S6 gate to vhh and an active one to 0 |

| bootsw port | function |
|---|---|
| d, e | switch input and output |
| ven | refresh supply: vdd while enabled, 0 in power-down |
| phb | 0/vdd, high during refresh (drives S3) |
| ck2 | vdd/2vdd, 2vdd during refresh (drives S1) |
| hg | gate of S6: ck2 for M3, phb for M1, a level shifter's output for M2 and M4 |

Each shot ends with b2 falling while M3 is still on, so vout conducts back into n2 until S3 has
pulled the bootstrap down. S3 is 6 um wide to keep that window short; at 1 um the drawn core lost
8 % of its open-loop current to it. The bootstrap cap's bottom plate, which carries most of the
cap's parasitic to the substrate, is placed on B, because on A it lowers the boost ratio r and
with it the end-of-transfer drive of M3, the switch with the highest input voltage.

## Gear

The pump runs at one of two ratios. In 3x, the gear described above, each slice is the two-stage
pump, and its efficiency cannot pass Vout/(3 vdd): 55.6 % at 1.2 V and 50.5 % at 1.32 V. In 2x
each slice works as a doubler on C1, whose ceiling is Vout/(2 vdd), 83 % at 1.2 V. M1 refills n1
from vdd in the shot as in 3x, and in the idle phase, with C1's bottom high and n1 near 2 vdd, a
fourth bootstrapped switch M4 (n1 to vout, isolated p-well on n1) delivers into vout. M2 is held
off and C2's bottom stays high, so n2 sits near vout between the body diodes of M2 and M3. M3 is
still switched with p2 and moves nothing. C1 and C2 are 8 pF each (four 2 pF units), equal so
that the 3x node levels stay as they were, and sized so that two 2x slices carry 65 uA where the
supply comparison still allows 2x.

2x needs a supply above about 1.15 V. The supply comparison (supcmp) compares vdd through its own
rhigh divider with vref and allows 2x above its upper threshold, until vdd falls below its lower
one. The slow corners at 1.08 V therefore run in 3x, and tt and ff_hot run in 2x.

### Rules of the controller

| rule | reason |
|---|---|
| 3x through start-up and until ready; pd clears the gear | start-up and the bypass are those of 3x |
| down-shift to 2x when ready, sup = 1 and no hold runs | the supply decides, not the 3x duty |
| in 2x both slices fire on every low sample | one 2x slice carries less than 50 uA near the threshold |
| the third low in a row in 2x, or a sample with sup = 0, shifts up at once | a capacity shortfall, or a supply that has fallen |
| no down-shift for 64 clocks after an up-shift | the gear does not cycle at a load near 2x's capacity |
| the gear is registered with the shots on the falling edge | it changes in the idle phase, never inside a shot |

The gear flop and the 64-clock counter sit behind a clock gate of their own, which opens only at a
gear change or while the counter runs. Its latch is fed the inverted clock, because the up-shift
depends on cmp and sup, which settle only after the rising edge.

### Gear changes in the slice

The non-overlap block turns the gear into each slice's controls. C2's bottom is driven by
p2 OR gear, so it rises with the gear, in the idle phase while M2 still joins n1 and n2: both nodes
rise by vdd/2 and the slice's first shot in 2x delivers only what n2 holds above vout. M2 is
held off from the idle after that first shot (a latch set by p2 while the gear is set), and M4
switches only from the idle after the second shot, because n1 stands at 2 vdd in the idle after
the first and its delivery on top of the first shot doubled that clock's charge. On an up-shift
all three clear at once: C2's bottom falls in the idle, M2 closes and joins n1 and n2 near 1.4 V,
and M4 is held off. The first 3x shot after an up-shift therefore peaks below the steady 3x level.

Most of these gates switch at a gear change just after their other input has turned off: park
rises on p2, and park4 falls after pd has taken p1 low. A series stack would leave its middle
node floating at that edge, and the 1.32 V supply leaves only 0.13 V of kick under the
thin-oxide limit of 1.45 V. The S3 gates, the park gates and the gates that set parked and park4
therefore pass the complement of their other input through a single device and have no stack
node.

### Held-off switches

A switch held off by the gear keeps S3 on, so B sits at vss, and S1 refreshes A to ven in every
shot, so its gate stays at vdd. Its S6 must then be off with n1 at up to 2 vdd on its source. A
0/vdd gate would let it conduct from n1 through S3 whenever n1 - vdd passed the PMOS threshold,
so the S6 gates of M2 and M4 come from level shifters (lvlshift) that swing 0 to vhh. vhh is the
higher of the slice's two 2vdd clocks, taken through two cross-gated hv PMOS onto a 0.2 pF MIM,
and stays near 2 vdd whatever the gear, because the slice's generator runs in every shot. Each
shifter ends in an inverter on vhh, so its output rises as soon as its strong side flips: an
unbuffered shifter let B's fall kick the output 0.46 V below vss through S6's gate-drain
capacitance. vhh averages about 1.8 vdd at ff_hot against up to 2 vdd on d, so a held S6 sits
in weak subthreshold at 85 C. The S6 of M4 is 4 um by 0.75 um and that of M2 3 um by 0.8 um
(0.5 um in M1 and M3): at 0.5 um a held-off copy drew 63 and 79 nA from d at ff_hot. M2's is
narrow because its gate is charged from vhh in every 3x clock, and a lower vhh raises M4's
leakage. M4's length is the shortest that holds, because it slows M4's turn-on and leaves more
of the 2x delivery to land after the comparator's clock rises (bootsw figure m4_ckc_v, 0.069 to
0.078 V at tt in the whole run of commit 0666b21, about 0.1 pC). A copy of a held-off switch
with d at 2 vdd draws at most 30.5 nA from d at any corner in that run (bootsw bench, rows
r21_hold_m4 and r21_hold_m2).

### Decision timing

In 2x the charge lands as the idle phase returns, at the rising edge where the comparator used to
decide. The comparator's clock ckc therefore rises only after a second RC delay in the non-overlap
block, 8 to 12 ns after the rising edge of clk, when M4's delivery has settled within a few
tens of mV. It still falls with clk, and the controller samples on that edge.

## Layout of the core

The core measures 424.5 um by 160.9 um (68,306 um^2) and holds the two slices one above the
other, slice a below. Each slice has C1 and C2 on the left, each a 2 x 2 array of 36.5 um
cap_cmim units with the tops joined on TopMetal1 and the bottoms on Metal5. Magic's cap_cmim
generator limits a side to 30 um unless it is given wmax and lmax, which the script sets. To the
right is a row of the four switches, the 2vdd generator with its vhh selector and cap, and the two
level shifters. Each switch is drawn as S3 on the substrate, S6 inside the NWell ring of M's tub,
M in its nBuLay tub, and S1 in its own tub on ven, with its bootstrap cap (20 um for M1, 25.8 um
for M2 to M4) above the row. Supplies, phases, the held-off gates' inputs and outputs, vhh and
the 2vdd clocks run on Metal3 under the row, and TopMetal2 carries n1, n2, vout and vdd across
it. No dummy units are drawn, because the pump depends on the total of each cap and not on
matching between units.

Every tub ring is tied to the net of the p-well inside it (M1 and the charging pair on vdd, S1
on ven, M2 and M4 on n1, M3 on n2). Magic's extraction has no device for the tub, so lvs sees a
ring's net only where S6 has its bulk in it. The ring check (ring_check row) reads every ring and
p-well off the GDS. The tubs' junction capacitance, which no extraction brings, is carried in the
rail as fixed capacitors: 63.3 fF on n1 and 31.7 fF on n2 of each slice, 93.6 fF on vdd and
117.1 fF on ven, the zero-bias values of the kit's isolation-box diode for the drawn areas and
perimeters. The n-wells on vhh (about 64 fF a slice) are not carried, since vhh is inside the
slice; they only slow vhh's first charge-up.

The bootstrap nodes and the gear's gate nets are labelled in the top cell and appear in the
extracted netlist as xa_xm1_a to xb_xm4_a, xa_ck1h, xa_h2, xa_h4 and xa_vhh (and slice b's), so
the benches probe them on the drawn core.

![pumpcore layout](pumpcore_layout.png)

## Controller

The controller is clocked by ckc, the rail's copy of clk that stays low in power-down, so its
flops draw only leakage there. Of its 19 flops, 14 change only during start-up (the reset
synchroniser, the hold counter, seen, armed, the ready counter, ready and byp). They are clocked
through the kit's clock gate sg13g2_lgcp_1 with ready inverted as its enable, so their clock stops
from the edge after ready rises. The gate's latch is open while ckc is low, and pd clears ready
asynchronously and holds ckc low, so the enable passes the latch before the clock returns, also
for a pd pulse inside the clock-high half. Three lows or two highs in a row are read from the last
samples rather than counted. The five flops used in regulation (shot_a, shot_b, strong and two
sample flags) are clocked every cycle. The gear flop and the six-bit hold counter have a clock
gate of their own (Gear, Rules of the controller), so they are clocked only at a gear change
and during the 64 clocks after an up-shift. The kit cells draw 4.46 uA in 3x and 4.70 uA in 2x at
tt (ctrlpower bench, ctrl_supply row at 2x).

| signal | direction | function |
|---|---|---|
| clk | in | ckc; every flop samples on its falling edge |
| pd | in | asynchronous assert, release synchronised |
| cmp | in | comparator latch, 1 = fb below vref |
| sup | in | supply comparison, 1 = 2x allowed |
| shot_a, shot_b | out | the slices deliver in this clock's low half |
| ready | out | in regulation, until pd |
| byp | out | start-up bypass during the 16-clock hold |
| gear | out | 1 = 2x; registered with the shots, cleared by pd |

Synthesis (`make ctrl-cells`, Yosys with the kit's typical Liberty) gives 86 cells, 26 of them
sg13g2_dfrbpq_1 and two sg13g2_lgcp_1. The ctrlpower bench runs that netlist in the kit's transistor models.

The controller also goes through the kit's stock OpenROAD flow (flow/run.sh, the flow bench):
synthesis, placement, clock tree and routing on a 129 um die at 15 % utilisation, the width that
the platform's TopMetal2 power straps need. The routed design is timed at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate on cells and nets, on
the routes' extracted parasitics (the kit has one RCX rule set, so both corners share nominal RC).
The constraints ask every output within 3 ns of the falling clock edge, because delivery opens
4 ns after it.

Besides the logic bench (tests/ctrl_tb.sv and the cases in tests/cases/), two benches check the
RTL. The reset test (tests/reset_tb.sv) applies pd pulses from 10 ps to 500 ns at eleven points
of the clock, in the synchroniser, the hold, sampling and after ready, with cmp unknown,
floating or toggling, and fails on any unknown output from the first clock edge after pd, on any
output set while pd is high, and on a restart without byp and then ready. The cocotb bench
(tests/cocotb/) closes the loop through the model's rail at each corner's measured parameters and
checks regulation at 5 and 50 uA with the offset at -12 and +12 mV, the strength state, ready
exactly eight clocks after the first used high sample, pd in mid-run, and that no shot follows
a high sample.

## Sensing

| block | contents | sizing |
|---|---|---|
| divider | 2 Mohm of rhigh (eight 250 kohm unit segments, w = 2 um), C_top 2.3 pF and C_bottom 2.0 pF of MIM, pd discharge switch | the compensated ratio holds fb at half of vout at every frequency; C_top carries 0.3 pF more than C_bottom for the rhigh bodies and the comparator's input on fb |
| refrc | two of the divider's unit segments (0.5 Mohm) and its two MIM sizes on vref_f | gives vref_f the source impedance of fb, so the comparator's kickback moves both inputs alike |
| strongarm | StrongARM latch, output buffers, NAND SR latch, sg13_lv only | input pair 12 um^2 a device, latch NMOS 1 um^2; weak tail so that the pair works near weak inversion |
| supcmp | rhigh string of 893 kohm units (13.4 Mohm) with two taps, continuous-time comparator (nmos pair 2/4 um, pmos mirror, gain stage, about 0.1-0.3 uA), static flop on ckc's rising edge, pd cut at the top of the string | sup rises at 15.2/13 of vref (1.169 V) and falls at 15.2/13.22 of vref (1.150 V); the flop holds sup steady across the edge where the controller samples it |

The divider's unit segment is the same in both halves and in refrc, so process and temperature
move every resistance together. Its ratio under mismatch is a row of its own (divider_ratio).

The supply comparison sets its thresholds by the string's ratio alone, so they follow vref and
not the corner: the bench reads 1.174-1.178 V rising and 1.144-1.146 V falling on a ramp of
0.83 mV a clock at the four corners, 3 mV outside the static values because the comparator lags
the ramp. Its input offset adds 2.5 mV of sigma at vdd (50 fixed-seed samples at tt, run
outside CI; the CI row takes 20). The lower threshold must stay above about 1.14 V, where two 2x
slices still carry 65 uA at the slow process, and under 1.175 V less its 3-sigma spread, the low
half of the ripple bench's supply square wave at tt. In power-down the string is cut at its top,
so it rests at vss and the tap comes up from below on release: cut at the bottom it drifted to
vdd and sup read 1 for 3 us after a long power-down. Its reference filter (1.55 Mohm, 1.06 pF)
must be settled before enable, as the comparator's is.

## Output stage

| part | device | reason |
|---|---|---|
| reservoir | 64 hv NMOS gates of 50 um x 10 um (140 pF) under five 75 um MIM squares (42 pF) | ripple with one decision a clock; a 2x decision of both slices is about 10 pC at ff_hot |
| bypass | hv NMOS, 250 um / 0.6 um, gate boosted to about 1.85 vdd by a 6 pF MIM on en | brings vout to vdd in the 16-clock hold; with its gate at 0 it blocks both ways |
| bypass enable | differential sense of vout against vdd (hv NMOS pair, lv PMOS mirror), tail on en, and a latch | the bypass turns on only once vout has been seen 36-86 mV below vdd, so a warm restart with vout above vdd does not discharge vout into the supply |
| gate refresh and switch | hv PMOS pair, n-well on the boosted node | the refresh device is off while the gate is boosted |

An earlier PMOS bypass with a switched n-well stalled the start-up (Design failures met on the way, "Start-up stalled at vout = vdd").

## Model

model/pump.py predicts the rail from block figures. Its parameters come from block runs at
each corner (model/blocks.py with the decks in benches/model/), made on the same netlists as the
rail, so the drawn core's extracted netlist is what it measures:

| parameter | block run |
|---|---|
| C, Cs of n1 and n2 | ac at 10 MHz into slice a's top nodes, every switch in refresh, at both sides of the bottom-plate step |
| Vphi of each bottom plate | the drivers' swing under their load, in the open-loop run |
| Ron of M1, M2, M3 | each switch as drawn, at the end-of-transfer gate drive of the open-loop run, 5 mV across it |
| t_shot, t_idle | the conduction windows of p2 and of p1 in a shot's clock |
| qb2, qb3 | charge that S6 takes from the switch's input every shot, through a probe in S3's source |
| offset, delay | the comparator with the rail's source impedances, no mismatch, 2 mV of overdrive |
| ratio | the divider at 2.0 V |
| Cout | the 100 pF load, the reservoir and the divider at 2.0 V |
| i_div | the divider's current from vout at 2.0 V |
| q_back | charge a slice takes back from vout as b2 falls, the output charge of the open-loop run in the 5 ns after p2 falls |
| q_ovh | supply charge a slice shot beyond 3 times its output charge, open loop at 2.0 V |
| i_fixed | clock path, comparator, divider (its current from vout counted three times) and the controller's kit cells in a clock with no shot |

Each stage of a slice steps its top plate by dV = Vphi C/(C + Cs) - q/((C + Cs)(1 - eps)), where q
is the stage's charge a shot (the load's share plus the bootstrap charges that the later switches
take from it) and eps the share of a transfer left when its window closes,
exp(-t/(Ron Ceq)). The open-loop output is vdd + dV1 + dV2. Regulation is simulated clock by
clock: the comparator decides at the rising edge on the output at that time (a decision slower
than half a clock misses the sample), the controller's rules pick the slices, each firing slice
shares charge through its three switches, and the load drains Cout through the whole clock. The
efficiency counts 3 times the load current, q_ovh a slice shot and i_fixed. The ripple under
supply noise runs the same loop with a 50 mV, 1 MHz square wave on vdd, in the phase that the
ripple bench gives it, with the shot's charge landing through M3 over the window, the backflow
q_back leaving vout before the decision, the decision taken one comparator delay after the edge,
the divider's current drawn with the load, and each supply step moving n1 through C1's bottom
plate.

The model bench compares the open-loop output at 50 uA with the transistors' (the open-loop deck:
pump core, drivers and non-overlap, vout forced at points that bracket 50 uA), and gives the
regulated mean at 5, 20 and 50 uA with the comparator's offset at -12 and +12 mV, the bound that
cmp_offset holds. `make model` runs it at every corner, prints the agreement table and draws
doc/model.png; `make vi` draws doc/vi.png, the open-loop curve from vdd to 3.3 V against the
model. Both are characterisation: at the fast corner the open-loop output passes 3 V.

## Crossings

Beyond the four sign-off corners, each block's bench ran once at nine more crossings of the
ranges, outside CI, on commit cb7bbc4 with the drawn core:
`signoff sim sweeps/crossings.toml BENCH --corner CROSSING` (reg with `--at iload=50u`).
sweeps/crossings.toml holds the crossings. sf and fs use the kit's typical passives; the
last two put rhigh and the MIM at the extreme opposite to the transistors'.

| crossing | process, vdd, temp | overstress V | lv_overstress V | well min V | startup us | bypass gap mV | vout_mean V (50 uA) | efficiency % | dead time ns | window ns | M3 A - E V | ck2 high % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hi | ss, 1.32, -20 | 2.917 | 1.430 | -0.070 | 2.36 | 4.4 | 2.0018 | 39.18 | 1.385 | 4.694 | 1.207 | 193.3 |
| ff_hot_lo | ff, 1.08, 85 | 2.570 | 1.158 | -0.043 | 3.51 | 5.7 | 1.9982 | 44.53 | 1.315 | 4.587 | 0.970 | 194.0 |
| ff_cold_hi | ff, 1.32, -20 | 2.919 | 1.430 | -0.050 | 2.11 | 2.2 | 1.9972 | 38.46 | 1.133 | 4.240 | 1.194 | 193.5 |
| sf_cold_lo | sf, 1.08, -20 | 2.566 | 1.171 | -0.067 | 3.81 | 12.4 | 1.9989 | 45.97 | 1.536 | 4.714 | 0.980 | 194.3 |
| sf_hot_hi | sf, 1.32, 85 | 2.878 | 1.416 | -0.045 | 2.21 | 4.3 | 1.9998 | 38.18 | 1.216 | 4.208 | 1.195 | 193.5 |
| fs_cold_lo | fs, 1.08, -20 | 2.566 | 1.166 | -0.070 | 3.91 | 6.7 | 1.9987 | 45.36 | 1.644 | 5.465 | 0.972 | 194.0 |
| fs_hot_hi | fs, 1.32, 85 | 2.875 | 1.424 | -0.047 | 2.21 | 3.4 | 2.0000 | 38.19 | 1.334 | 4.882 | 1.187 | 193.3 |
| ss_cold_rc | ss, 1.08, -20, rhigh low, MIM high | 2.573 | 1.175 | -0.082 | 3.51 | 15.4 | 1.9979 | 46.57 | 1.838 | 5.751 | 0.991 | 194.8 |
| ff_hot_rc | ff, 1.32, 85, rhigh high, MIM low | 2.876 | 1.426 | -0.040 | 2.41 | 3.2 | 2.0009 | 36.77 | 1.196 | 4.486 | 1.170 | 192.7 |

Every row holds at every crossing. The thinnest margins are lv_overstress at high supply
(1.430 V against 1.45 V, in the comparator as pd stops its clock), M3's gate drive at low supply
and efficiency at ff_hot_rc (36.8 % against 35 %). The M3 column is from the core with the
bootstrap cap's bottom plate on A; with it on B (commit 5e4d5c7) the bootsw bench gave 0.981 V at
ff_hot_lo, 0.979 V at fs_cold_lo and 0.987 V at sf_cold_lo. The rail run at
sf_cold_lo first stopped with "timestep too small" 4.2 ns after a falling clock edge, which led
to the second set of breakpoints in the rail and regulation decks (Design failures met on the way,
"Timestep too small at the comparator's decision, again"); its row is the rerun with them, on
commit 0b88a9a. The breakpoints have since been replaced by a 0.2 ns step limit ("Timestep too
small: the cause"), and the crossings have not been run again since.

## Efficiency and the window's start

A pulse-skipping rail ends a window at another point of its skip pattern than where it began, so
the reg bench counts the energy left on vout's capacitance with the energy delivered to the load:

    eff_pct = (vout_mean iload T + C_out (V1^2 - V0^2) / 2) / (E_rail + vdd I_cells T)

C_out is measured at the corner (benches/model/output.sp: the 100 pF load, the reservoir and the
divider at 2.0 V, 273 to 292 pF). The reg bench keeps the supply energy in reg.raw, and
benches/window.py reads the efficiency of windows of 180 clocks that start 20, 30 and 40 clocks
after the pre-charge switch opens. It first computes the bench's own window, 200 clocks from
clock 20, which must give the figure that the bench printed (it did at every corner, within
0.001 points). Whole run of commit 0666b21 (`python3 benches/window.py` on its four reg runs at
50 uA):

| corner, gear | counted, cells included: from 20, 30, 40 | spread | uncounted, RTL: from 20, 30, 40 | spread |
|---|---|---|---|---|
| tt, 2x | 48.533, 48.525, 48.520 | 0.014 | 49.806, 49.835, 49.859 | 0.053 |
| ff_hot, 2x | 45.855, 45.669, 45.852 | 0.186 | 47.148, 48.008, 47.145 | 0.863 |
| ss_cold, 3x | 47.192, 47.194, 47.191 | 0.003 | 48.176, 48.184, 48.194 | 0.018 |
| ss_hot, 3x | 46.522, 46.523, 46.524 | 0.002 | 47.406, 47.413, 47.416 | 0.011 |

All four agree within 0.2 points, ff_hot only just. The stored-energy term counts vout's
capacitance, not the charge held on the flying caps at a window's end. At ff_hot, where a 2x
decision moves the most charge (about 10 pC), the window from clock 30 reads 0.19 points below
the other two, and the bench's own window gives 45.838 %.

## Controller's cells in the regulation bench

The reg bench (benches/reg.py) counts the controller's kit cells in efficiency and supply
current without putting them in the loop, which costs about six times the rail run. It runs the
rail with the controller as RTL (benches/reg.sp with regfixture.inc). At 50 uA, the load of the
efficiency and supply-current rows, it then runs netlist/ctrl_cells.sp alone at the same corner
in benches/model/controller.sp, the deck that the model bench uses for the controller's share of
i_fixed: pd released, the start-up hold and ready, then 12 clocks of regulation with the
ctrlpower bench's comparator pattern (seven low samples in twelve, three of them with both
slices). The cells' mean supply current over those 12 clocks, with the charge that their clock
pin takes from its buffer, is added over the rail's window:

    eff_pct = vout_mean iload T / (E_rail + vdd I_cells T)        idd_ua = I_rail + I_cells

The parts are printed as eff_rtl_pct, idd_rail_ua and idd_cells_ua, with the seconds of each run
(rail_s, cells_s). idd_skip_ua counts the cells' current in the clocks without a shot. At 5 uA
the bench prints the rail's own figures only (vout_mean_v, eff_rtl_pct, idd_rail_ua), because
the cells' current follows the pattern of samples: replayed on a 5 uA run's own waveforms at tt
the cells drew 3.03 uA, against 4.62 uA at 50 uA.

The cells' run covers 40 clocks and takes about a minute and a half. A replay of the cells on the
rail's own ckc, cmp, pd and supply through the whole run (PWL copies of the four waveforms,
estimated loads on the outputs, the charge into the clk and cmp pins counted) counts the run's
exact pattern, but took as long as the rail run again: about 80 time points a clock, each of
which evaluates 848 PSP devices against the rail's 223. It was run as the reference below.

### Agreement with the cells in the loop

The three were run at 50 uA on the regulation fixture of commit 1d29979 (breakpoints, 40 clocks
of settling). The cells in the loop are the reg deck with the ctrl subcircuit replaced by
netlist/ctrl_cells.sp and the kit's standard-cell netlist, run in plain ngspice. The replay is
the bench of that reference, run in a copy of that tree (`signoff sim signoff/dogpump.toml reg
--corner C --at iload=50u`). The bench's figures combine the same tree's rail with the cells'
regulation current of this bench's run at the corner (4.3587 uA at tt, 6.0852 uA at ff_hot),
which does not depend on the fixture.

| corner | efficiency %: in the loop, replay, bench | supply current uA: in the loop, replay, bench | RTL alone, % and uA | seconds: in the loop, rail, replay |
|---|---|---|---|---|
| tt | 41.456, 41.446, 41.500 | 201.37, 201.41, 201.14 | 42.421, 196.78 | 2227, 369, 467 |
| ff_hot | 36.040, 36.055, 36.058 | 210.14, 210.04, 210.02 | 37.136, 203.94 | 2367, 418, 455 |

The bench's method is within 0.05 points of efficiency and 0.25 uA of supply current of the cells
in the loop at both corners, and the replay within 0.015 points and 0.10 uA. Seconds are wall
time on the 8-core machine with other simulations running. Only these two corners at 50 uA were
compared. On the current fixture the bench gives 40.52 % and 205.82 uA at tt and 36.02 % and
210.16 uA at ff_hot (`signoff sim signoff/dogpump.toml reg --corner C --at iload=50u`, working
tree on 1d29979).

### After the gear

The gear changed the logic and its activity, so the comparison was repeated on commit 9369078
with the drawn core extracted, at tt (2x) and ss_cold (3x) and 50 uA. The cells in the loop are
the reg deck of that commit with the ctrl subcircuit replaced by a wrapper of
netlist/ctrl_cells.sp and the kit's standard-cell netlist, run in plain ngspice with a 0.05 ns
step limit (at 0.1 ns a tt run stopped with "timestep too small" at 0.851 us). Efficiency counts
the energy stored on vout's capacitance, with the bench's C_out of the corner. The bench is
`signoff sim signoff/dogpump.toml reg --corner C --at iload=50u` on the same commit.

| corner, gear | efficiency %: in the loop, bench | supply current uA: in the loop, bench | seconds: in the loop, rail and cells of the bench |
|---|---|---|---|
| tt, 2x | 48.456, 48.591 | 172.47, 172.11 | 10870, 764 + 166 |
| ss_cold, 3x | 47.081, 47.150 | 196.02, 195.81 | 11194, 1231 + 266 |

The bench is within 0.14 points and 0.36 uA of the cells in the loop at tt, and within 0.07
points and 0.21 uA at ss_cold, both inside 0.2 points and 0.5 uA. Seconds are wall time on
the 8-core machine with other simulations running.
