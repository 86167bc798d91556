* divider: rhigh 2:1 output divider, compensated by MIM caps, with the power-down discharge
* fb = vout/2. 2 Mohm in all: 1.0 uA at 2.0 V at tt (0.66 uA at ss_cold, 1.39 uA at ff_hot).
* C_top (vout to fb) and C_bottom (fb to vss) make the division hold at every frequency, and fb
* sees about 4.3 pF to AC ground against the comparator's kickback. refrc gives vref_f the same
* source impedance, so the kickback is common to both comparator inputs.
* pd = vdd turns on the discharge switch that empties vout when the rail is powered down.
.subckt divider vout fb pd vss

* R_top and R_bottom: 4 equal rhigh segments each, 250 kohm a segment (1.36 kohm/sq): w = 2 um,
* 4 legs of 86.5 um joined by 3 bends (b = 3), about 184 squares. The width is for matching:
* with w = 0.5 um (a sixteenth of the area) 12 fixed-seed samples gave sigma(fb) = 3.9 mV at tt,
* with w = 2 um 0.85 mV, against the comparator's 2.8 mV. The same unit segment is used in both
* halves and in refrc, so process and temperature move every resistance together.
* bn (the body) goes to vss.
xrt1  vout  nt1  vss  rhigh w=2u l=86.5u b=3
xrt2  nt1   nt2  vss  rhigh w=2u l=86.5u b=3
xrt3  nt2   nt3  vss  rhigh w=2u l=86.5u b=3
xrt4  nt3   fb   vss  rhigh w=2u l=86.5u b=3
xrb1  fb    nb1  vss  rhigh w=2u l=86.5u b=3
xrb2  nb1   nb2  vss  rhigh w=2u l=86.5u b=3
xrb3  nb2   nb3  vss  rhigh w=2u l=86.5u b=3
xrb4  nb3   vss  vss  rhigh w=2u l=86.5u b=3

* Compensating MIMs (1.5 fF/um^2). C_bottom = 2.0 pF (36.5 um square, the budget's 2 pF).
* C_top = 2.3 pF (39.2 um square): fb also carries about 0.3 pF more to vss (the rhigh bodies,
* the comparator's input), and with C_top = C_bottom a vout step first moved fb 7% short of
* half; with 2.3 pF fb lands within 0.2% of half at tt, ss_cold and ff_hot.
* The top plate (PLUS) is on fb in both, so fb carries no bottom-plate parasitic; C_top's
* bottom plate loads vout.
xct   fb    vout  cap_cmim w=39.2u l=39.2u
xcb   fb    vss   cap_cmim w=36.5u l=36.5u

* Power-down discharge: 250 pF from 2.1 V to below 0.1 V within 2 us at ss_cold.
* Thick-oxide sg13_hv_nmos: vds reaches vout (2.1 V, more at start-up) while thin oxide is
* rated to 1.45 V; vgs is at most vdd, so the minimum length 0.45 um is within its rating.
* W = 20 um takes 1.06 us at ss_cold and 1.22 us at ss_hot (vgs = 1.08 V), half the budget.
xmd   vout  pd    vss  vss  sg13_hv_nmos w=20u l=0.45u ng=4

.ends divider
