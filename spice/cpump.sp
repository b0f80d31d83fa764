* Charge pump

.subckt cpump up upb dn dnb ic0 ic1 ic2 ic3 ic4 en ibias vctrl vdda vddd vss

* reference from ib_cp
* Each reference drain sits under a scaled copy of the device above the array it feeds, so the
* reference and the array see the same drain voltage and the UP and DN currents match.
xrefc ibias vddd rref vss sg13_hv_nmos w=5.8u l=0.45u ; steering switch scaled to 20 uA
xref rref ibias sref vss sg13_hv_nmos w=48u l=4u ng=4 ; 20 uA, so a 39.6 um unit carries 16.5 uA
xrefs sref vdda vss vss sg13_hv_nmos w=8.73u l=0.45u ; bit switch scaled to 20 uA

* PMOS bias from one unit
xbpnc vbp vddd rbpn vss sg13_hv_nmos w=4.8u l=0.45u ; steering switch scaled to 16.5 uA
xbpn rbpn ibias sbpn vss sg13_hv_nmos w=39.6u l=4u ng=4
xbpns sbpn vdda vss vss sg13_hv_nmos w=7.2u l=0.45u
xbpc vbp vcas rbpp rbpp sg13_hv_pmos w=9.6u l=0.45u ; source cascode scaled to 16.5 uA
xbpp rbpp vbp sbpp vdda sg13_hv_pmos w=60u l=2u ng=4
xbpps sbpp vss vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2

* cascode bias
xcasd vcas vcas vdda vdda sg13_hv_pmos w=20u l=2u ng=2 ; about 0.97 V under vdda, leaves 0.2 V across the array
xcasb vcas ibias scasb vss sg13_hv_nmos w=39.6u l=4u ng=4
xcasbs scasb vdda vss vss sg13_hv_nmos w=7.2u l=0.45u
xcasc vcas vdda cap_cmim w=20u l=20u

* code bits, gated by en
xg0 e0 ic0 en vddd vss sg13g2_and2_1
xg1 e1 ic1 en vddd vss sg13g2_and2_1
xg2 e2 ic2 en vddd vss sg13g2_and2_1
xg3 e3 ic3 en vddd vss sg13g2_and2_1
xg4 e4 ic4 en vddd vss sg13g2_and2_1
xi0 e0n e0 vddd vss sg13g2_inv_1
xi1 e1n e1 vddd vss sg13g2_inv_1
xi2 e2n e2 vddd vss sg13g2_inv_1
xi3 e3n e3 vddd vss sg13g2_inv_1
xi4 e4n e4 vddd vss sg13g2_inv_1
xs0 e0 e0n on0 off0 vdda vss cpump_shift
xs1 e1 e1n on1 off1 vdda vss cpump_shift
xs2 e2 e2n on2 off2 vdda vss cpump_shift
xs3 e3 e3n on3 off3 vdda vss cpump_shift
xs4 e4 e4n on4 off4 vdda vss cpump_shift

* binary sink array, 16.5 uA a unit
* Each bit is switched in its source, with the switch scaled to the bit, so the gates stay on the
* bias and a code change doesn't disturb it.
xmn0 sn ibias sn0 vss sg13_hv_nmos w=39.6u l=4u ng=4 ; long, holds the current where the array drain follows vctrl below 0.4 V
xmn1 sn ibias sn1 vss sg13_hv_nmos w=79.2u l=4u ng=8
xmn2 sn ibias sn2 vss sg13_hv_nmos w=158.4u l=4u ng=16
xmn3 sn ibias sn3 vss sg13_hv_nmos w=316.8u l=4u ng=32
xmn4 sn ibias sn4 vss sg13_hv_nmos w=633.6u l=4u ng=64
xsn0 sn0 on0 vss vss sg13_hv_nmos w=7.2u l=0.45u ; 8 mV at 16.5 uA
xsn1 sn1 on1 vss vss sg13_hv_nmos w=14.4u l=0.45u ng=2
xsn2 sn2 on2 vss vss sg13_hv_nmos w=28.8u l=0.45u ng=4
xsn3 sn3 on3 vss vss sg13_hv_nmos w=57.6u l=0.45u ng=8
xsn4 sn4 on4 vss vss sg13_hv_nmos w=115.2u l=0.45u ng=16

* binary source array
xmp0 spc vbp sp0 vdda sg13_hv_pmos w=60u l=2u ng=4 ; weak inversion, saturated with 0.2 V across
xmp1 spc vbp sp1 vdda sg13_hv_pmos w=120u l=2u ng=8
xmp2 spc vbp sp2 vdda sg13_hv_pmos w=240u l=2u ng=16
xmp3 spc vbp sp3 vdda sg13_hv_pmos w=480u l=2u ng=32
xmp4 spc vbp sp4 vdda sg13_hv_pmos w=960u l=2u ng=64
xsp0 sp0 off0 vdda vdda sg13_hv_pmos w=20u l=0.45u ng=2 ; 10 mV at 16.5 uA
xsp1 sp1 off1 vdda vdda sg13_hv_pmos w=40u l=0.45u ng=4
xsp2 sp2 off2 vdda vdda sg13_hv_pmos w=80u l=0.45u ng=8
xsp3 sp3 off3 vdda vdda sg13_hv_pmos w=160u l=0.45u ng=16
xsp4 sp4 off4 vdda vdda sg13_hv_pmos w=320u l=0.45u ng=32

* source cascode
* The cascode hides the drain capacitance of the source array from sp. Above vctrl = 0.9 V the PMOS
* switch is in triode and sp follows the dump node, and without the cascode that charge would reach
* vctrl at every UP edge.
xcas sp vcas spc spc sg13_hv_pmos w=240u l=0.45u ng=16 ; wide, small Vsg change over the code range

* steering gate drivers on vddd
* All four steering gates swing between vss and vddd, so the pairs are driven at matched levels.
* vddd sits at least 0.45 V under vdda, which keeps an off PMOS switch 0.2 V below threshold at the
* top of the vctrl window and makes the NMOS switch a cascode there. Each gate sees the same two
* stages from the pfd's matched complements, so no level shifter sits in the UP or DN path.
xbup1 upi upb vddd vss sg13g2_inv_2
xbup2n gup upi vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; fast fall, so the PMOS pair makes before it breaks
xbup2p gup upi vddd vddd sg13_lv_pmos w=6u l=0.13u ng=4
xbupd1 updi up vddd vss sg13g2_inv_2
xbupd2n gupd updi vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xbupd2p gupd updi vddd vddd sg13_lv_pmos w=6u l=0.13u ng=4
xbdn1 dni dn vddd vss sg13g2_inv_2
xbdn2n gdn dni vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; fast rise, so the NMOS pair makes before it breaks
xbdn2p gdn dni vddd vddd sg13_lv_pmos w=16u l=0.13u ng=8
xbdnd1 dndi dnb vddd vss sg13g2_inv_2
xbdnd2n gdnd dndi vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xbdnd2p gdnd dndi vddd vddd sg13_lv_pmos w=16u l=0.13u ng=8

* steering pairs
* Equal sizes give both pairs the same gate load and overlap capacitance.
xspv vctrl gup sp sp sg13_hv_pmos w=120u l=0.45u ng=8 ; 50 mV at 412 uA and vctrl = 1.3 V, well on sp against body effect
xspd dump gupd sp sp sg13_hv_pmos w=120u l=0.45u ng=8
xsnv vctrl gdn sn vss sg13_hv_nmos w=120u l=0.45u ng=8
xsnd dump gdnd sn vss sg13_hv_nmos w=120u l=0.45u ng=8

* dump node follows vctrl
xfol vctrl dump dump ibias vbp vdda vss cpump_ota
xdumpc dump vss cap_cmim w=115.4u l=115.4u ; 20 pF, holds dump within 40 mV through a 2 ns one-sided pulse

* wire loads
xwsp sp vss cparasitic c=10f
xwspc spc vss cparasitic c=20f
xwsn sn vss cparasitic c=20f
xwdump dump vss cparasitic c=20f
xwout vctrl vss cparasitic c=15f
xwgup gup vss cparasitic c=10f
xwgupd gupd vss cparasitic c=10f
xwgdn gdn vss cparasitic c=10f
xwgdnd gdnd vss cparasitic c=10f

.ends cpump
