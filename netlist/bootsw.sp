* bootsw: bootstrapped-gate transfer switch (San, Kobayashi et al., circuit 2)
.subckt bootsw d e ven vss phb ck2 hg wm=30u lm=0.6u nm=6 cbw=26u ws6=4u ls6=0.5u
* isolated p-well and tub on d, so gate to bulk is the boost alone and there is no body effect.
* W sets R_on (delivery window >= 4 R_on C at ss_cold), L = 0.6 um where gate to e passes 2.5 V
XM   d a e d sg13_hv_nmos w={wm} l={lm} ng={nm}
* r = C_B/(C_B + C_A,par) >= 0.96 against M's gate.
* The bottom plate's substrate capacitance (about 8 fF) sits on B, where it slows S3 at the end of
* the shot (0.3 uA of the extracted core's output). On A it lowered r, and M3's drive at ss_hot
* fell below 0.97 V.
XCB  a b cap_cmim w={cbw} l={cbw}
* Vds up to 2vdd while off: L = 0.6 um, isolated well on ven
XS1  a ck2 ven ven sg13_hv_nmos w=1u l=0.6u
* As a shot ends the flying cap's bottom falls while M is still on, and M conducts back from e
* until S3 has pulled B, and A with it, down. At 1 um M3 returned 1.27 pC of 6.3 pC a clock
* (core bench, tt), at 6 um 0.70 pC, and the extracted core lost 3 % to wiring instead of 9 %.
XS3  b phb vss vss sg13_hv_nmos w=6u l=0.45u
* off in refresh (gate at 2vdd, or at vdd above d), so no crowbar from d through S3; n-well on d
XS6  b hg d d sg13_hv_pmos w={ws6} l={ls6}
.ends bootsw
