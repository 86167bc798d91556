* bootsw: bootstrapped-gate transfer switch (San and Kobayashi, circuit 2)
*
* Moves charge from d (input) to e (output) while its phase is on.
*   off (refresh): S1 joins A to ven (= vdd while enabled), S3 joins B to vss: C_B holds vdd.
*   on:            S6 joins B to d; A = gate of M rises to about d + vdd, so M's gate
*                  drive is vdd whatever d is, and the gate charge returns to C_B.
* M sits in an isolated p-well (HV-iNMOS: nBuLay under an NWell ring) whose well and tub are
* tied to d: gate to bulk is then the boost alone, the body diode points in the pumping
* direction, and M has no body effect.
*
* Ports: d e      switch terminals (d the input side)
*        ven      refresh supply: vdd while enabled, 0 in power-down (A to 0: M held off)
*        vss      ground
*        phb      0/vdd, high while the switch is off (refresh): drives S3
*        ck2      vdd/2vdd, 2vdd while the switch is off: drives S1
*        hg       gate of S6: ck2 where d can exceed 2vdd-|Vtp| in the off phase is false
*                 (M2, M3: d > vdd), phb where d = vdd (M1)
* Parameters: wm lm  transfer switch; cb C_B unit side (um, cap_cmim square)
.subckt bootsw d e ven vss phb ck2 hg wm=30u lm=0.6u nm=6 cbw=26u
* M: the transfer switch. Gate A reaches d + vdd; gate to e is above 2.5 V only at start-up
* (hence L = 0.6 um where lm says so). W sets R_on: delivery window >= 4 R_on C at ss_cold.
XM   d a e d sg13_hv_nmos w={wm} l={lm} ng={nm}
* C_B: r = C_B/(C_B + C_A,par) >= 0.96 against M's gate capacitance (budget R2);
* top plate (PLUS) on A, the node whose parasitics cost gate drive.
XCB  a b cap_cmim w={cbw} l={cbw}
* S1: refreshes A to ven. Drain A goes to d + vdd (up to about 3.9 V) while S1 is off with
* gate at vdd: Vds <= 2vdd, so L = 0.6 um; isolated well tied to its low side ven.
XS1  a ck2 ven ven sg13_hv_nmos w=1u l=0.6u
* S3: empties B in refresh. Gate 0/vdd; drain B up to d (< 3.1 V).
XS3  b phb vss vss sg13_hv_nmos w=1u l=0.45u
* S6: joins B to d while on; off in refresh (gate at 2vdd or vdd above d), so there is no
* crowbar from d to vss through S3 (finding R3). n-well on d.
XS6  b hg d d sg13_hv_pmos w=4u l=0.5u
.ends bootsw
