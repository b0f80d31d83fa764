* Dummy of the div2 input

.subckt div2_dummy ckp ckn ibias vdda vss

* couple the clock and shift it down
XCcp basep ckp cap_cmim w=4.47u l=4.47u
XCcn basen ckn cap_cmim w=4.47u l=4.47u
XCshuntp basep vss cap_cmim w=5.66u l=5.66u
XCshuntn basen vss cap_cmim w=5.66u l=5.66u
XRbasep shift basep vss rppd w=0.5u l=19.4u b=0
XRbasen shift basen vss rppd w=0.5u l=19.4u b=0
XRshift vdda shift vss rppd w=0.5u l=58.8u b=0
XCshift vdda shift cap_cmim w=10u l=10u

* switch both clock pairs into stand-ins for the upper pairs
* Each stand-in is a diode from vdda, so the clock collectors sit one Vbe down as in div2.
XQmcp master_track basep master_tail vss npn13G2 Nx=1
XQmcn master_hold basen master_tail vss npn13G2 Nx=1
XQscp slave_track basen slave_tail vss npn13G2 Nx=1
XQscn slave_hold basep slave_tail vss npn13G2 Nx=1
XQmt vdda vdda master_track vss npn13G2 Nx=1
XQmh vdda vdda master_hold vss npn13G2 Nx=1
XQst vdda vdda slave_track vss npn13G2 Nx=1
XQsh vdda vdda slave_hold vss npn13G2 Nx=1

* mirror the tails from 20 uA
XMref ibias ibias vss vss sg13_hv_nmos w=10u l=1u ng=2
XMmaster master_tail ibias vss vss sg13_hv_nmos w=150u l=1u ng=30
XMslave slave_tail ibias vss vss sg13_hv_nmos w=150u l=1u ng=30
XMshift shift ibias vss vss sg13_hv_nmos w=10u l=1u ng=2

* add wire loads
XCwckp ckp vss cparasitic c=3f
XCwckn ckn vss cparasitic c=3f
XCwbasep basep vss cparasitic c=3f
XCwbasen basen vss cparasitic c=3f
XCwmtail master_tail vss cparasitic c=2f
XCwstail slave_tail vss cparasitic c=2f

.ends div2_dummy
