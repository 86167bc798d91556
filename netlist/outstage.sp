* outstage: output reservoir and start-up bypass
.subckt outstage vdd vss vout en

* reservoir
* 140 pF of hv gate and 42 pF of mim over it, so ctot is about 285 pF with the load: a 2x shot of
* both slices at ff_hot is about 9 pC, and 250 pF left 51 mV of ripple there. Long l keeps the
* gate's series resistance negligible at 20 MHz.
XMr vss vout vss vss sg13_hv_nmos w=50u l=10u m=64
XCr1 vout vss cap_cmim w=75u l=75u
XCr2 vout vss cap_cmim w=75u l=75u
XCr3 vout vss cap_cmim w=75u l=75u
XCr4 vout vss cap_cmim w=75u l=75u
XCr5 vout vss cap_cmim w=75u l=75u

* vout below vdd
* The bypass conducts both ways, so on a warm restart (vout above vdd after a short pd pulse) it
* would discharge vout into vdd. It is enabled only once vout has been seen below vdd. The wider
* vout-side device puts the trip below vdd, and the sense draws current only while en is high.
XSt st en vss vss sg13_hv_nmos w=0.3u l=3u
XSa sa vout st vss sg13_hv_nmos w=8u l=1u
XSb sb vdd st vss sg13_hv_nmos w=2u l=1u
XSm sa sa vdd vdd sg13_lv_pmos w=1u l=1u
XSn sb sa vdd vdd sg13_lv_pmos w=1u l=1u
* sb held high while en is low, so the latch is never set at the edge of en
XSr sb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSi1 low sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSi2 low sb vss vss sg13_lv_nmos w=0.3u l=0.13u

* enable latch: go = en and (low or go), cleared while en is low
* A weak keeper holds gob in place of a pull-up stack. A stacked pair left its middle node
* floating as both gates rose together, 0.17 V past vdd at ff and -20 C, and 1.49 V across a
* device once the bypass pulled vdd down.
XLp1 gob en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* weak against the set path: en and low in series
XLk gob go vdd vdd sg13_lv_pmos w=0.3u l=1u
XLn1 ln en vss vss sg13_lv_nmos w=0.5u l=0.13u
XLn2 gob low ln vss sg13_lv_nmos w=0.5u l=0.13u
XLn3 gob go ln vss sg13_lv_nmos w=0.5u l=0.13u
XLi1 go gob vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLi2 go gob vss vss sg13_lv_nmos w=0.3u l=0.13u

* enable buffer
XIe1 enb go vdd vdd sg13_lv_pmos w=1u l=0.13u
XIe2 enb go vss vss sg13_lv_nmos w=0.5u l=0.13u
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
