* CML buffer

.subckt cmlbuf inp inn outp outn ibias vdda vss

* drop the common mode and load the pair
XRcm1 vdda top vss rppd w=2u l=3.15u b=0 ; two loads in parallel, 222 Ohm, 0.2 V at 0.9 mA
XRcm2 vdda top vss rppd w=2u l=3.15u b=0
XRlp top outp vss rppd w=2u l=3.15u b=0 ; 444 Ohm, 0.4 V swing at 0.9 mA
XRln top outn vss rppd w=2u l=3.15u b=0

* switch the pair
XQp outn inp tail vss npn13G2 Nx=1 ; smallest device, it loads the ring
XQn outp inn tail vss npn13G2 Nx=1

* mirror the tail from 20 uA
XMref ibias ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 0.72 to 0.88 V at 20 uA
XMtail tail ibias vss vss sg13_hv_nmos w=450u l=1u ng=90 ; 45 x 20 uA

* add wire loads
XCwinp inp vss cparasitic c=3f
XCwinn inn vss cparasitic c=3f
XCwoutp outp vss cparasitic c=5f
XCwoutn outn vss cparasitic c=5f
XCwtop top vss cparasitic c=2f
XCwtail tail vss cparasitic c=3f

.ends cmlbuf
