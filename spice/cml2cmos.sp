* CML to CMOS converter

.subckt cml2cmos inp inn out ibias vdda vddd vss

* bias mirror
XMbias ibias ibias vss vss sg13_hv_nmos w=5u l=0.5u ; short, so 20 uA charges the mirror gates quickly
XMtail tail ibias vss vss sg13_hv_nmos w=75u l=0.5u ng=15 ; 15 diode fingers, 300 uA

* input pair with rppd loads
XMinp drainn inp tail vss sg13_hv_nmos w=10u l=0.45u ng=2 ; 22 fF on each input, steers over 90% at 0.4 V differential
XMinn drainp inn tail vss sg13_hv_nmos w=10u l=0.45u ng=2
XRloadn vdda drainn vss rppd w=1u l=10u ; 2.7 kOhm, 0.65 to 0.7 V swing held by the rppd-referenced bias
XRloadp vdda drainp vss rppd w=1u l=10u

* coupling into the vddd domain
XCn drainn gaten cap_cmim w=8u l=8u ; 100 fF, high-pass near 50 MHz with the 30 kOhm bias
XCp drainp gatep cap_cmim w=8u l=8u

* Bias both first inverters from a replica at its own switching threshold. The duty cycle
* then holds over process and supply, and no DC path joins the two supply domains.
XMtripn trip trip vss vss sg13_lv_nmos w=1u l=0.13u ; copy of the first inverters
XMtripp trip trip vddd vddd sg13_lv_pmos w=2u l=0.13u
XRbiasn trip gaten vss rhigh w=0.5u l=9u ; 30 kOhm, settles within 35 ns of power-up at ss and -40 C
XRbiasp trip gatep vss rhigh w=0.5u l=9u

* first inverters
XMn1n pos1 gaten vss vss sg13_lv_nmos w=1u l=0.13u ; gate swings about 0.6 V peak to peak
XMn1p pos1 gaten vddd vddd sg13_lv_pmos w=2u l=0.13u
XMp1n neg1 gatep vss vss sg13_lv_nmos w=1u l=0.13u
XMp1p neg1 gatep vddd vddd sg13_lv_pmos w=2u l=0.13u

* cross-coupling
XMxan neg1 pos1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak, holds the two paths in antiphase
XMxap neg1 pos1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XMxbn pos1 neg1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMxbp pos1 neg1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u

* second inverters
XMn2n neg2 pos1 vss vss sg13_lv_nmos w=1u l=0.13u
XMn2p neg2 pos1 vddd vddd sg13_lv_pmos w=2u l=0.13u
XMp2n pos2 neg1 vss vss sg13_lv_nmos w=1u l=0.13u
XMp2p pos2 neg1 vddd vddd sg13_lv_pmos w=2u l=0.13u

* output driver and matching dummy
XMoutn out neg2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; divider clock, about 30 fF
XMoutp out neg2 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
XMdumn dummy pos2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMdump dummy pos2 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2

* wire loads
Xwireinp inp vss cparasitic c=5f
Xwireinn inn vss cparasitic c=5f
Xwiredrainn drainn vss cparasitic c=3f
Xwiredrainp drainp vss cparasitic c=3f
Xwiregaten gaten vss cparasitic c=2f
Xwiregatep gatep vss cparasitic c=2f
Xwirepos1 pos1 vss cparasitic c=1f
Xwireneg1 neg1 vss cparasitic c=1f
Xwireneg2 neg2 vss cparasitic c=1f
Xwirepos2 pos2 vss cparasitic c=1f
Xwireout out vss cparasitic c=5f
Xwiredummy dummy vss cparasitic c=5f

.ends cml2cmos
