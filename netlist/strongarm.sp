* strongarm: StrongARM comparator with NAND SR latch
.subckt strongarm vdd vss clk inp inn q qb

* tail switch
* deliberately weak (W/L 3.8): the common source rises and the input pair works near weak
* inversion, where gm/I is high and the latch offset reaches the input divided by gm3/gm1
xmt   tail clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* input pair
* 12 um^2 each, 1.1 mV a device; 16 fingers of 3 um share drains
xm1   di1  inp  tail vss sg13_lv_nmos w=48u l=0.25u ng=16
xm2   di2  inn  tail vss sg13_lv_nmos w=48u l=0.25u ng=16

* latch nmos
* 1 um^2: 2 um^2 took sigma from 2.5 to 2.2 mV for 7 % more current
xm3   o1   o2   di1  vss sg13_lv_nmos w=2u l=0.5u ng=1
xm4   o2   o1   di2  vss sg13_lv_nmos w=2u l=0.5u ng=1

* latch pmos
* act only after the split, under 0.5 mV at the input; small output capacitance
xm5   o1   o2   vdd  vdd sg13_lv_pmos w=0.6u l=0.6u ng=1
xm6   o2   o1   vdd  vdd sg13_lv_pmos w=0.6u l=0.6u ng=1

* precharge
xm7   o1   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm8   o2   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm9   di1  clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm10  di2  clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffers
* They keep the state-dependent NAND load off o1 and o2, which gave over 20 mV of hysteresis.
* The first inverter trips below vdd/2 because the losing output dips to about vdd/2.
xi1n  s1   o1   vss  vss sg13_lv_nmos w=1u l=0.13u
xi1p  s1   o1   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xi2n  s2   o2   vss  vss sg13_lv_nmos w=1u l=0.13u
xi2p  s2   o2   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xj1n  r1   s1   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xj1p  r1   s1   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xj2n  r2   s2   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xj2p  r2   s2   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u

* sr latch, active-low set and reset
* The lower device of each stack turns off while the upper one is already off and kicks the stack
* node below vss. Narrow lower devices under wide upper ones keep that kick to 0.05 V (at 0.5 um
* each it was 0.15 V, 1.47 V across the upper device at ff_hot).
xpq1  q    r1   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xpq2  q    qb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xnq1  q    r1   nq   vss sg13_lv_nmos w=1.5u l=0.13u
xnq2  nq   qb   vss  vss sg13_lv_nmos w=0.2u l=0.13u
xpb1  qb   r2   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xpb2  qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xnb1  qb   r2   nb   vss sg13_lv_nmos w=1.5u l=0.13u
xnb2  nb   q    vss  vss sg13_lv_nmos w=0.2u l=0.13u

.ends strongarm
