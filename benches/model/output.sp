dogpump model output: divider ratio and current, capacitance on vout at 2.0 V
* vout carries the 100 pF load, the output stage with its bypass off (en low) and the divider.
.param vout=2.0 fac=20meg
.csparam fac={fac}

Vdd vdd 0 {vdd}
Vout vout 0 dc {vout} ac 1
Vpd pd 0 0
Ven en 0 0
Cload vout 0 100p
Xout vdd 0 vout en outstage
Xdiv vout fb pd 0 divider
* the comparator's input on fb
Cwfb fb 0 5f

.control
op
let ratio = v(fb)/v(vout)
let idiv = -i(vout)
echo "ratio = $&ratio"
echo "idiv = $&idiv"
ac lin 1 $&fac $&fac
let w = 2*pi*fac
let cout = -imag(i(vout))/w
echo "cout = $&cout"
.endc
.end
