dogpump model caps: slice a's flying caps and top-node parasitics, bottoms and every port held
* Every switch is in refresh (p1b and p2b high), as in the dead time when a bottom plate moves.
* n1 and n2 are biased at one side of that step; the script runs both sides.
.param n1=2.4 n2=2.0 b1=1.2 b2=0 vout=2.0 fac=10meg
.csparam fac={fac}

Vdd vdd 0 {vdd}
Vven ven 0 {vdd}
Vp1b p1b 0 {vdd}
Vp2b p2b 0 {vdd}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Vn1 n1 0 dc {n1} ac 1
Vn2 n2 0 dc {n2} ac 0
Vout vout 0 {vout}

* slice b idle, its top plates held
Vbp1b bp1b 0 0
Vbp2b bp2b 0 {vdd}
Vbb1 bb1 0 {vdd}
Vbb2 bb2 0 0
Vbn1 bn1 0 {2*vdd}
Vbn2 bn2 0 {2*vdd}

* slice a: M2 in refresh, M4 held off (3x); slice b idle in 3x
Vs2 s2 0 {vdd}
Vs2b s2b 0 0
Vs4 s4 0 {vdd}
Vs4b s4b 0 0
Vbs2 bs2 0 0
Vbs2b bs2b 0 {vdd}

Xcore vdd 0 ven vout p1b p2b b1 b2 bp1b bp2b bb1 bb2 n1 n2 bn1 bn2
+ s2 s2b s4 s4b bs2 bs2b s4 s4b pumpcore

* vhh, the level shifters' supply for the held-off S6 gates, at its running level (as the open-loop
* deck starts it): unpumped in an operating point it sits near vdd, and at ss_hot a held-off S6 of
* M4 was then half on against S3, which gave a negative Cs1 at the 'after' bias
Vvhha xcore.xa.vhh 0 {1.9*vdd}
Vvhhb xcore.xb.vhh 0 {1.9*vdd}

* tub junctions that no extraction brings (n1 holds the tubs of M2 and M4)
Ctuban1 n1 0 63.4f
Ctuban2 n2 0 31.7f

.control
ac lin 1 $&fac $&fac
let w = 2*pi*fac
let ctot1 = -imag(i(vn1))/w
let cfly1 = imag(i(vb1))/w
echo "ctot1 = $&ctot1"
echo "cfly1 = $&cfly1"
alter @vn1[acmag] = 0
alter @vn2[acmag] = 1
ac lin 1 $&fac $&fac
let w = 2*pi*fac
let ctot2 = -imag(i(vn2))/w
let cfly2 = imag(i(vb2))/w
echo "ctot2 = $&ctot2"
echo "cfly2 = $&cfly2"
.endc
.end
