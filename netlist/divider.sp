* divider: rhigh 2:1 output divider with mim compensation and pd discharge
.subckt divider vout fb pd vss

* r_top and r_bottom
* 250 kohm unit segments, w = 2 um for matching (0.5 um gave 4.6x the sigma of fb), one unit in
* both halves and in refrc so that process and temperature move them together
xrt1  vout  nt1  vss  rhigh w=2u l=86.5u b=3
xrt2  nt1   nt2  vss  rhigh w=2u l=86.5u b=3
xrt3  nt2   nt3  vss  rhigh w=2u l=86.5u b=3
xrt4  nt3   fb   vss  rhigh w=2u l=86.5u b=3
xrb1  fb    nb1  vss  rhigh w=2u l=86.5u b=3
xrb2  nb1   nb2  vss  rhigh w=2u l=86.5u b=3
xrb3  nb2   nb3  vss  rhigh w=2u l=86.5u b=3
xrb4  nb3   vss  vss  rhigh w=2u l=86.5u b=3

* compensation
* c_top is 0.3 pF above c_bottom for the rhigh bodies and the comparator input on fb; equal caps
* left a vout step 7 % short of half at fb. Top plates on fb.
xct   fb    vout  cap_cmim w=39.2u l=39.2u
xcb   fb    vss   cap_cmim w=36.5u l=36.5u

* pd discharge
* 250 pF from 2.1 V to 0.1 V in 1.06 us at ss_cold; thick oxide since vds reaches vout
xmd   vout  pd    vss  vss  sg13_hv_nmos w=20u l=0.45u ng=4

.ends divider
