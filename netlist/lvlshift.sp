* lvlshift: cross-coupled level shifter from a 0/vdd pair to 0/vhh, for a held-off S6 gate
.subckt lvlshift vhh vss in inb out

* input pair
* each must pull its side down against a pmos with twice its gate drive (vhh about 2vdd)
xn1 xb in  vss vss sg13_hv_nmos w=4u l=0.45u
xn2 x  inb vss vss sg13_hv_nmos w=4u l=0.45u

* cross-coupled loads
* vsg reaches 2vdd: l = 1 um, and weak against the input pair
xp1 xb x  vhh vhh sg13_hv_pmos w=0.5u l=1u
xp2 x  xb vhh vhh sg13_hv_pmos w=0.5u l=1u

* output buffer
* out rises as soon as the strong side pulls xb down, ahead of S3 pulling B down. Unbuffered,
* the weak load let B's fall through S6's gate-drain kick out 0.46 V below vss, and the load
* saw 3.10 V. Gates reach vhh: l = 0.6 um on the nmos.
xbp out xb vhh vhh sg13_hv_pmos w=2u l=0.5u
xbn out xb vss vss sg13_hv_nmos w=1u l=0.6u

.ends lvlshift
