dogpump model switches: on resistance of M1, M2 and M3 as drawn, at their end-of-transfer drive
* The script writes each switch's devices, copied from the core's netlist, as subcircuits
* switch1 to switch3 (ports d g e, bulk on d). Each switch sees its input and gate voltages at
* the end of transfer, with vds across it.
.param vd1=1.2 vg1=2.2 vd2=2.4 vg2=3.4 vd3=2.0 vg3=3.0 vds=5m
.csparam vds={vds}

Vd1 d1 0 {vd1}
Vg1 g1 0 {vg1}
Ve1 e1 0 {vd1 - vds}
Xm1 d1 g1 e1 switch1
Vd2 d2 0 {vd2}
Vg2 g2 0 {vg2}
Ve2 e2 0 {vd2 - vds}
Xm2 d2 g2 e2 switch2
Vd3 d3 0 {vd3}
Vg3 g3 0 {vg3}
Ve3 e3 0 {vd3 - vds}
Xm3 d3 g3 e3 switch3

.control
op
let ron1 = vds/i(ve1)
let ron2 = vds/i(ve2)
let ron3 = vds/i(ve3)
echo "ron1 = $&ron1"
echo "ron2 = $&ron2"
echo "ron3 = $&ron3"
.endc
.end
