dogpump corecurrent: open-loop output current of the pump core at 2.0 V, both slices every clock
.param tclk=50n tdead=1.5n tp1=27n tedge=0.2n twin=20n
Vdd vdd 0 {vdd}
Ven ven vdd 0
Vout vout 0 2.0

* phases: p1 falls 2 ns into the clock-low half, p2 opens one dead time later for 20 ns
Vp1b p1b 0 pulse(0 {vdd} {tp1} {tedge} {tedge} {tclk-tp1-tedge} {tclk})
Vp2b p2b 0 pulse({vdd} 0 {tp1+tdead} {tedge} {tedge} {twin} {tclk})
Vb1 b1 0 pulse({vdd} 0 {tp1+tdead} {tedge} {tedge} {twin} {tclk})
Vb2 b2 0 pulse(0 {vdd} {tp1+tdead} {tedge} {tedge} {twin} {tclk})
* 3x: M2 switched with p1, M4 held off
Vp1 p1 0 pulse({vdd} 0 {tp1} {tedge} {tedge} {tclk-tp1-tedge} {tclk})
Vs4 s4 0 {vdd}
Vs4b s4b 0 0

Xcore vdd 0 ven vout p1b p2b b1 b2 p1b p2b b1 b2 a_n1 a_n2 b_n1 b_n2
+ p1b p1 s4 s4b p1b p1 s4 s4b pumpcore

Biout iu 0 V={i(Vout)*1e6}
.tran 0.2n {30*tclk}
.meas tran iout_ua avg v(iu) from={20*tclk} to={30*tclk}
.end
