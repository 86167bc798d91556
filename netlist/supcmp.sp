* supcmp: supply comparison for the 2x gear, continuous-time comparator on an rhigh divider
.subckt supcmp vdd vss clk vref pd sup

* divider string
* 893 kohm units (w = 0.5 um, 4 legs of 75 um), 13 below the lower tap and 2.2 above it, so
* sup rises at 15.2/13 vref (1.169 V) and falls at 15.2/13.22 vref (1.150 V): two 2x slices
* carry 65 uA at the slow process only above about 1.14 V. A narrow body keeps the string's own
* capacitance small; the units still match to 0.05 % of the ratio.
xra   ntop  ta    vss  rhigh w=0.5u l=74.26u b=7
xrh   ta    tb    vss  rhigh w=0.5u l=65.2u b=0
xrb1  tb    nb1   vss  rhigh w=0.5u l=75u b=3
xrb2  nb1   nb2   vss  rhigh w=0.5u l=75u b=3
xrb3  nb2   nb3   vss  rhigh w=0.5u l=75u b=3
xrb4  nb3   nb4   vss  rhigh w=0.5u l=75u b=3
xrb5  nb4   nb5   vss  rhigh w=0.5u l=75u b=3
xrb6  nb5   nb6   vss  rhigh w=0.5u l=75u b=3
xrb7  nb6   nb7   vss  rhigh w=0.5u l=75u b=3
xrb8  nb7   nb8   vss  rhigh w=0.5u l=75u b=3
xrb9  nb8   nb9   vss  rhigh w=0.5u l=75u b=3
xrb10 nb9   nb10  vss  rhigh w=0.5u l=75u b=3
xrb11 nb10  nb11  vss  rhigh w=0.5u l=75u b=3
xrb12 nb11  nb12  vss  rhigh w=0.5u l=75u b=3
xrb13 nb12  vss   vss  rhigh w=0.5u l=75u b=3

* pd cut-off
* At the top, so that the string rests at vss in pd and vs rises from below on release: cut at
* the bottom, the string drifted up to vdd in pd and sup read 1 for 3 us after a long pd at
* 1.08 V. A stack of two for leakage; together they add about 0.05 % to the upper leg.
xmpd1 vdd   pd    npd  vdd  sg13_lv_pmos w=4u l=0.5u
xmpd2 npd   pd    ntop vdd  sg13_lv_pmos w=4u l=0.5u

* tap select: tb while sup = 0, ta while sup = 1
* pmos pass devices: the taps sit near 1.0 V, above an nmos's reach at 1.08 V
xsb   vs    q     tb   vdd  sg13_lv_pmos w=0.3u l=0.13u
xsa   vs    qx    ta   vdd  sg13_lv_pmos w=0.3u l=0.13u

* sense node compensation
* Only a top cap: sized so that vs keeps the tap's share of vdd on a ramp. The string's own
* body capacitance to vss made vs lag by 6.5 mV at 33 mV/us with a matched bottom cap.
xct   vs    vdd   cap_cmim w=26u l=26u

* reference filter
* the thevenin resistance and capacitance of vs, so that supply and tap-switch kicks reach
* both inputs alike and the vref pin only through 1.55 Mohm
xrr   vref  vrf   vss  rhigh w=0.5u l=64.83u b=7
xcr   vrf   vss   cap_cmim w=26.5u l=26.5u

* bias
* from vdd through 9.8 Mohm: the tail takes 75 nA at ss_cold, 140 nA at tt and 270 nA at
* ff_hot, the diode about two thirds of that
xpb   nrt   pd    vdd  vdd  sg13_lv_pmos w=1u l=0.5u
xrbi  nrt   nbias vss  rhigh w=0.5u l=75u b=43
xmb   nbias nbias vss  vss  sg13_lv_nmos w=2u l=2u
xmbo  nbias pd    vss  vss  sg13_lv_nmos w=0.3u l=0.5u

* input pair and load
* 8 um^2 a device, for 2.9 mV sigma of the threshold. The inputs sit at 1.0 V, only 80 mV under the lowest supply,
* so the pair is long and narrow (higher vgs) and the loads short and wide (lower vsg) to
* keep the pair out of triode.
xmt   tail  nbias vss  vss  sg13_lv_nmos w=2u l=2u
xm1   d1    vs    tail vss  sg13_lv_nmos w=2u l=4u
xm2   d2    vrf   tail vss  sg13_lv_nmos w=2u l=4u
xm3   d1    d1    vdd  vdd  sg13_lv_pmos w=8u l=1u
xm4   d2    d1    vdd  vdd  sg13_lv_pmos w=8u l=1u

* gain stage: o low when vs wins
* at the load's density, so o crosses mid-supply within a millivolt of balance
xm5   o     d2    vdd  vdd  sg13_lv_pmos w=2u l=0.25u
xm6   o     nbias vss  vss  sg13_lv_nmos w=1u l=2u
xmop  o     pdb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.5u

* decision: dn = 1 when vs wins
* long devices bound the through current while o crosses slowly
xdnn  dn    o     vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xdnp  dn    o     vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u

* pd inverter
xpdn  pdb   pd    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xpdp  pdb   pd    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u

* clock buffers
xc1n  ckb   clk   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xc1p  ckb   clk   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xc2n  ckt   ckb   vss  vss  sg13_lv_nmos w=0.15u l=0.13u
xc2p  ckt   ckb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u

* master: open while clk is low, holds while clk is high
* Long devices in its loop slow a metastable capture's regeneration for the rail's 0.2 ns
* step: at ff_hot, data 0.2 ps from the edge still sat mid-supply 1 ns later, and every such
* run went through. The high half leaves 13 ns to resolve.
xt1n  m     ckb   dn   vss  sg13_lv_nmos w=0.15u l=0.13u
xt1p  m     ckt   dn   vdd  sg13_lv_pmos w=0.15u l=0.13u
xmin  mi    m     vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xmip  mi    m     vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u
xmfn  mf    mi    vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xmfp  mf    mi    vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u
xf1n  m     ckt   mf   vss  sg13_lv_nmos w=0.15u l=0.13u
xf1p  m     ckb   mf   vdd  sg13_lv_pmos w=0.15u l=0.13u

* slave: open while clk is high, cleared in pd
* The loops close through transmission gates, not clocked inverters: the inner node of a
* clocked inverter's stack floats and took clock kicks of 0.2 V beyond the rails.
xt2n  s     ckt   mi   vss  sg13_lv_nmos w=0.15u l=0.13u
xt2p  s     ckb   mi   vdd  sg13_lv_pmos w=0.15u l=0.13u
xq1p  nq    s     vdd  vdd  sg13_lv_pmos w=1u l=0.13u
xq2p  q     pd    nq   vdd  sg13_lv_pmos w=1u l=0.13u
xq1n  q     s     vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xq2n  q     pd    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xqxn  qx    q     vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xqxp  qx    q     vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
xf2n  s     ckb   qx   vss  sg13_lv_nmos w=0.15u l=0.13u
xf2p  s     ckt   qx   vdd  sg13_lv_pmos w=0.15u l=0.13u

* output buffer
xon   sup   qx    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xop   sup   qx    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u

* wire loads
cwvs  vs    vss   2f
cwvrf vrf   vss   2f
cwta  ta    vss   1f
cwtb  tb    vss   1f
cwnb  nbias vss   2f
cwd1  d1    vss   1f
cwd2  d2    vss   1f
cwo   o     vss   1f
cwdn  dn    vss   1f
cwckb ckb   vss   1f
cwckt ckt   vss   1f
cwm   m     vss   2f
cwmi  mi    vss   2f
cwmf  mf    vss   1f
cws   s     vss   1f
cwq   q     vss   2f
cwqx  qx    vss   2f

.ends supcmp
