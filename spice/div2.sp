* CML divide-by-2

.subckt div2 ckp ckn outp outn ibias vdda vss

* couple the clock and shift it down
* The clock is AC coupled and centred 0.6 V below vdda, so the clock pair keeps its Vbc
* under 0.4 V and its tail above 0.2 V at 1.71 V and -40 C, where two Vbe take 1.78 V.
XCcp basep ckp cap_cmim w=4.47u l=4.47u ; 30 fF, bottom plate on the driven side
XCcn basen ckn cap_cmim w=4.47u l=4.47u
XCshuntp basep vss cap_cmim w=5.66u l=5.66u ; 48 fF, cuts swing and common-mode glitches to a third
XCshuntn basen vss cap_cmim w=5.66u l=5.66u
XRbasep shift basep vss rppd w=0.5u l=19.4u b=0 ; 10 kOhm, high-pass corner near 190 MHz
XRbasen shift basen vss rppd w=0.5u l=19.4u b=0
XRshift vdda shift vss rppd w=0.5u l=58.8u b=0 ; 30 kOhm, 0.6 V at 20 uA
XCshift vdda shift cap_cmim w=10u l=10u

* latch the master while ckp is high
XRmp vdda masterp vss rppd w=1u l=2.97u b=0 ; 833 Ohm, 0.25 V swing at 0.3 mA
XRmn vdda mastern vss rppd w=1u l=2.97u b=0
XQmdp mastern slaven master_track vss npn13G2 Nx=1 ; smallest device, well below peak fT current
XQmdn masterp slavep master_track vss npn13G2 Nx=1
XQmhp mastern masterp master_hold vss npn13G2 Nx=1
XQmhn masterp mastern master_hold vss npn13G2 Nx=1
XQmcp master_track basep master_tail vss npn13G2 Nx=1
XQmcn master_hold basen master_tail vss npn13G2 Nx=1

* latch the slave while ckn is high
XRsp vdda slavep vss rppd w=1u l=2.97u b=0
XRsn vdda slaven vss rppd w=1u l=2.97u b=0
XQsdp slaven masterp slave_track vss npn13G2 Nx=1
XQsdn slavep mastern slave_track vss npn13G2 Nx=1
XQshp slaven slavep slave_hold vss npn13G2 Nx=1
XQshn slavep slaven slave_hold vss npn13G2 Nx=1
XQscp slave_track basen slave_tail vss npn13G2 Nx=1
XQscn slave_hold basep slave_tail vss npn13G2 Nx=1

* drive the output at cmlbuf levels
XRcm1 vdda top vss rppd w=1u l=4.91u b=0 ; two loads in parallel, 0.2 V at 0.3 mA
XRcm2 vdda top vss rppd w=1u l=4.91u b=0
XRop top outp vss rppd w=1u l=4.91u b=0 ; 1.33 kOhm, 0.4 V swing at 0.3 mA
XRon top outn vss rppd w=1u l=4.91u b=0
XQop outn slavep output_tail vss npn13G2 Nx=1
XQon outp slaven output_tail vss npn13G2 Nx=1

* mirror the tails from 20 uA
XMref ibias ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 0.72 to 0.88 V at 20 uA
XMmaster master_tail ibias vss vss sg13_hv_nmos w=150u l=1u ng=30 ; 0.3 mA, saturated above 0.2 V
XMslave slave_tail ibias vss vss sg13_hv_nmos w=150u l=1u ng=30
XMoutput output_tail ibias vss vss sg13_hv_nmos w=150u l=1u ng=30
XMshift shift ibias vss vss sg13_hv_nmos w=10u l=1u ng=2

* add wire loads
XCwckp ckp vss cparasitic c=3f
XCwckn ckn vss cparasitic c=3f
XCwbasep basep vss cparasitic c=3f
XCwbasen basen vss cparasitic c=3f
XCwmp masterp vss cparasitic c=3f
XCwmn mastern vss cparasitic c=3f
XCwsp slavep vss cparasitic c=4f
XCwsn slaven vss cparasitic c=4f
XCwoutp outp vss cparasitic c=5f
XCwoutn outn vss cparasitic c=5f
XCwmtail master_tail vss cparasitic c=2f
XCwstail slave_tail vss cparasitic c=2f

.ends div2

