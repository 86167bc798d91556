dogpump corecurrent2x: open-loop output current of the pump core in 2x at 2.0 V, supply at the gear threshold
* Both slices fire every clock in 2x from a 1.15 V supply, the supply comparison's lower
* threshold, below which the gear returns to 3x; the phases are ideal, as in corecurrent.
.param tclk=50n tdead=1.5n tp1=27n tedge=0.2n twin=20n vth=1.15
Vdd vdd 0 {vth}
Ven ven vdd 0
Vout vout 0 2.0

* phases: p1 falls 2 ns into the clock-low half, p2 opens one dead time later for 20 ns
Vp1b p1b 0 pulse(0 {vth} {tp1} {tedge} {tedge} {tclk-tp1-tedge} {tclk})
Vp2b p2b 0 pulse({vth} 0 {tp1+tdead} {tedge} {tedge} {twin} {tclk})
Vb1 b1 0 pulse({vth} 0 {tp1+tdead} {tedge} {tedge} {twin} {tclk})
* 2x: C2's bottom parked high, M2 held off, M4 switched with p1
Vb2 b2 0 {vth}
Vp1 p1 0 pulse({vth} 0 {tp1} {tedge} {tedge} {tclk-tp1-tedge} {tclk})
Vs2 s2 0 {vth}
Vs2b s2b 0 0

Xcore vdd 0 ven vout p1b p2b b1 b2 p1b p2b b1 b2 a_n1 a_n2 b_n1 b_n2
+ s2 s2b p1b p1 s2 s2b p1b p1 pumpcore

Biout iu 0 V={i(Vout)*1e6}
.tran 0.2n {30*tclk}
.meas tran iout2x_ua avg v(iu) from={20*tclk} to={30*tclk}
.end
