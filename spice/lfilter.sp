* Loop filter

.subckt lfilter vctrl vz vss

* zero resistor
* The zero is placed for the fast-corner rsil (0.68 of typical) because the rsil-referenced
* pump holds the crossover over corners but the zero still moves with rsil (finding DR2).
xr vctrl vz vss rsil w=2u l=106u b=7 ; 3.0 kOhm at tt, eight legs of 106 um

* integrating capacitor
xc1a vz vss cap_cmim w=91.25u l=91.25u ; 12.5 pF, six make C1 = 75 pF
xc1b vz vss cap_cmim w=91.25u l=91.25u
xc1c vz vss cap_cmim w=91.25u l=91.25u
xc1d vz vss cap_cmim w=91.25u l=91.25u
xc1e vz vss cap_cmim w=91.25u l=91.25u
xc1f vz vss cap_cmim w=91.25u l=91.25u

* ripple capacitor
* C1/C2 = 60 keeps the third pole near 25 MHz even with rsil at 1.44 of typical. At 2.5 pF its
* lag at ss raised the -3 dB frequency to 1.74 times the crossover, within 3 % of the 6 MHz limit.
xc2 vctrl vss cap_cmim w=28.85u l=28.85u ; 1.25 pF

* wire loads
xwz vz vss cparasitic c=20f ; strap across the C1 array
xwc vctrl vss cparasitic c=10f

.ends lfilter
