* CML buffer

.subckt cmlbuf inp inn outp outn ibias vdda vss

* drop the common mode and load the pair
XRcm1 vdda top vss rppd w=3u l=4.72u b=0 ; two loads in parallel, 222 Ohm, 0.2 V at 0.9 mA
XRcm2 vdda top vss rppd w=3u l=4.72u b=0
XRlp top outp vss rppd w=3u l=4.72u b=0 ; 444 Ohm, 0.4 V swing at 0.9 mA, wide to match
XRln top outn vss rppd w=3u l=4.72u b=0

* switch the pair
* Each side is eight unit devices, because the kit draws every npn13G2's area on its own (10% sigma
* whatever Nx). With four a side the pairs still set a third of the I/Q spread.
XQp1 outn inp ep vss npn13G2 Nx=1 ; eight draws a side, a third of one device's offset
XQp2 outn inp ep vss npn13G2 Nx=1
XQp3 outn inp ep vss npn13G2 Nx=1
XQp4 outn inp ep vss npn13G2 Nx=1
XQp5 outn inp ep vss npn13G2 Nx=1
XQp6 outn inp ep vss npn13G2 Nx=1
XQp7 outn inp ep vss npn13G2 Nx=1
XQp8 outn inp ep vss npn13G2 Nx=1
XQn1 outp inn en vss npn13G2 Nx=1
XQn2 outp inn en vss npn13G2 Nx=1
XQn3 outp inn en vss npn13G2 Nx=1
XQn4 outp inn en vss npn13G2 Nx=1
XQn5 outp inn en vss npn13G2 Nx=1
XQn6 outp inn en vss npn13G2 Nx=1
XQn7 outp inn en vss npn13G2 Nx=1
XQn8 outp inn en vss npn13G2 Nx=1

* degenerate the emitters
XRep ep tail vss rppd w=8u l=2.54u b=0 ; 100 Ohm, lowers the Miller load that eight devices put on the ring
XRen en tail vss rppd w=8u l=2.54u b=0

* mirror the tail from 20 uA
XMref ibias ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 0.72 to 0.88 V at 20 uA
XMtail tail ibias vss vss sg13_hv_nmos w=450u l=1u ng=90 ; 45 x 20 uA

* add wire loads
XCwinp inp vss cparasitic c=3f
XCwinn inn vss cparasitic c=3f
XCwoutp outp vss cparasitic c=5f
XCwoutn outn vss cparasitic c=5f
XCwtop top vss cparasitic c=2f
XCwep ep vss cparasitic c=2f
XCwen en vss cparasitic c=2f
XCwtail tail vss cparasitic c=3f

.ends cmlbuf
