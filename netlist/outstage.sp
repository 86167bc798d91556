* outstage: output reservoir and start-up bypass
.subckt outstage vdd vss vout en

* reservoir
* 105 pF of hv gate and 42 pF of mim over it, so ctot is about 250 pF with the load; long l keeps
* the gate's series resistance negligible at 20 MHz
XMr vss vout vss vss sg13_hv_nmos w=50u l=10u m=48
XCr1 vout vss cap_cmim w=75u l=75u
XCr2 vout vss cap_cmim w=75u l=75u
XCr3 vout vss cap_cmim w=75u l=75u
XCr4 vout vss cap_cmim w=75u l=75u
XCr5 vout vss cap_cmim w=75u l=75u

* en buffer
XIe1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XIe2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XIe3 enx enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XIe4 enx enb vss vss sg13_lv_nmos w=2u l=0.13u

* gate boost
* 6 pF against 0.8 pF of bypass gate and junctions: about 1.85 vdd on the gate
XCbt gt enx cap_cmim w=63u l=63u
* refresh of gt, off while gt is boosted; charges 6 pF from 0 V within 100 ns
XPc gt gn vdd gt sg13_hv_pmos w=8u l=0.5u
* vsg reaches 2vdd: l = 0.5 um
XPx gn enb gt gt sg13_hv_pmos w=12u l=0.5u
XNx gn enb vss vss sg13_hv_nmos w=2u l=0.45u

* bypass nmos
* vgs reaches 2vdd while vout starts from 0: l = 0.6 um. 250 um leaves 3-20 mV to vdd at the end
* of the hold with 50 uA (200 um with a 3 pF boost cap left 137 mV at ss_cold).
XNb vdd gn vout vss sg13_hv_nmos w=250u l=0.6u ng=50

.ends outstage
