* refrc: reference filter matching fb's source impedance
.subckt refrc vref vref_f vss

* 0.5 Mohm, two of the divider's unit segments
xr1   vref  nr1     vss  rhigh w=2u l=86.5u b=3
xr2   nr1   vref_f  vss  rhigh w=2u l=86.5u b=3

* the divider's two mim sizes, top plate on vref_f as on fb
xc1   vref_f  vss  cap_cmim w=39.2u l=39.2u
xc2   vref_f  vss  cap_cmim w=36.5u l=36.5u

.ends refrc
