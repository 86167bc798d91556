* refrc: vref input network for the comparator, matching fb's source impedance
* fb is driven by R_top || R_bottom = 0.5 Mohm with C_top + C_bottom to AC ground; vref_f gets
* the same 0.5 Mohm and the same two capacitors, so the comparator's kickback (about 23 mV peak
* to peak on each input at 20 MHz) moves both inputs alike and no one-sided error reaches the
* regulated output (design review R6).
.subckt refrc vref vref_f vss

* 0.5 Mohm: two of the divider's 250 kohm rhigh unit segments (w = 2 um, 4 legs of 86.5 um,
* b = 3) in series, bn to vss.
xr1   vref  nr1     vss  rhigh w=2u l=86.5u b=3
xr2   nr1   vref_f  vss  rhigh w=2u l=86.5u b=3

* C_top + C_bottom: the divider's two MIM sizes (2.3 pF and 2.0 pF), top plate (PLUS) on
* vref_f as on fb.
xc1   vref_f  vss  cap_cmim w=39.2u l=39.2u
xc2   vref_f  vss  cap_cmim w=36.5u l=36.5u

.ends refrc
