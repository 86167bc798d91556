* strongarm: StrongARM latch comparator with a NAND SR latch (dogpump sensing path)
* Precharge while clk is low; evaluate on the rising edge of clk.
* q = 1 when inp > inn (in the rail inp = vref_f, inn = fb: q = 1 means "output low, fire").
* q/qb hold the last decision through the precharge phase (SR latch of two NANDs).
* Thin-oxide sg13_lv MOS only: every node swings between vss and vdd (1.08-1.32 V) and the
* inputs sit near 1.0 V, so no device sees more than vdd (< 1.45 V).
* Matched pairs are separate instances, so each device draws its own mismatch.
* Sizes were chosen from fixed-seed mismatch runs with stiff inputs at tt and from decision-time
* and supply-current runs at tt, ss_cold, ss_hot and ff_hot. With the rail's source impedances
* (benches/offset.sp, 50 fixed-seed samples at tt): offset mean -0.57 mV, sigma 2.77 mV.
* Clock to q at 5 mV: 2.4 ns at ss_cold, 2.6 ns at ss_hot.
* Supply current at 20 MHz with q steady: 5.8 uA at tt, 7.2 uA at ff_hot (3% more when q
* toggles every clock). About 3.9 uA of it at tt recharges the input-pair drains: mostly the
* channel charge of the two 12 um^2 input devices, which the tail takes to ground at every
* evaluation, so a 12 um^2 pair alone nearly fills a 5 uA budget.
.subckt strongarm vdd vss clk inp inn q qb

* Tail switch, on in evaluation. Deliberately weak (W/L = 3.8): the common source then rises so
* that the input pair integrates near weak inversion (high gm/I), and the latch NMOS offset
* reaches the input scaled down by gm3/gm1; still fast enough for a decision within 2.4 ns
* at ss_cold with 5 mV.
xmt   tail clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Input pair: W x L = 48 um x 0.25 um = 12 um^2 each (budget): sigma(dVt) = 3.9 mV um /
* sqrt(12 um^2) = 1.1 mV a device. Wide and short for the highest gm/I at the tail's current;
* 16 fingers of 3 um share drains.
xm1   di1  inp  tail vss sg13_lv_nmos w=48u l=0.25u ng=16
xm2   di2  inn  tail vss sg13_lv_nmos w=48u l=0.25u ng=16

* Latch NMOS: 2 um x 0.5 um = 1 um^2 each (budget). In 16 stiff-input samples at tt a 2 um^2
* pair lowered sigma(offset) only from 2.5 to 2.2 mV, for 7% more current, so 1 um^2 stays.
xm3   o1   o2   di1  vss sg13_lv_nmos w=2u l=0.5u ng=1
xm4   o2   o1   di2  vss sg13_lv_nmos w=2u l=0.5u ng=1

* Latch PMOS: 0.6 um x 0.6 um. They act only once the outputs have split, so their mismatch
* (PMOS AVT 2.2 mV um) refers to the input at well under 0.5 mV; small for low output
* capacitance (the charge drawn each clock).
xm5   o1   o2   vdd  vdd sg13_lv_pmos w=0.6u l=0.6u ng=1
xm6   o2   o1   vdd  vdd sg13_lv_pmos w=0.6u l=0.6u ng=1

* Precharge (clk low): outputs and the input-pair drains to vdd, so no decision is remembered.
* Minimum size: they recharge tens of fF within the 25 ns low half.
xm7   o1   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm8   o2   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm9   di1  clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10  di2  clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Output buffers, two inverters a side. They keep the SR latch off o1/o2: a NAND's input
* capacitance depends on the state it holds, and loading o1/o2 that way gave a hysteresis of
* more than 20 mV. The first inverter's trip point sits below vdd/2 (NMOS 1 um, PMOS 0.5 um):
* the losing output dips to about vdd/2 before it recovers, and must not pass it.
xi1n  s1   o1   vss  vss sg13_lv_nmos w=1u l=0.13u
xi1p  s1   o1   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xi2n  s2   o2   vss  vss sg13_lv_nmos w=1u l=0.13u
xi2p  s2   o2   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xj1n  r1   s1   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xj1p  r1   s1   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xj2n  r2   s2   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xj2p  r2   s2   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u

* SR latch, active-low set/reset: q = nand(r1, qb), qb = nand(r2, q).
* o1 falls (inp > inn) -> r1 low -> q = 1. Both r high in precharge -> hold. The winning side
* holds its output firmly, so a dip on the losing side can only touch the other output.
* Small devices: they drive only the controller's input.
xpq1  q    r1   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xpq2  q    qb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xnq1  q    r1   nq   vss sg13_lv_nmos w=0.5u l=0.13u
xnq2  nq   qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u
xpb1  qb   r2   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xpb2  qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xnb1  qb   r2   nb   vss sg13_lv_nmos w=0.5u l=0.13u
xnb2  nb   q    vss  vss sg13_lv_nmos w=0.5u l=0.13u

.ends strongarm
