* Control voltage force

.subckt vcforce vctrl vz vmid vlo vhi force sel0 sel1 vdda vss

* level shifters
xsf force force fn fp vdda vss vcforce_shift
xs0 sel0 force s0n s0p vdda vss vcforce_shift
xs1 sel1 force s1n s1p vdda vss vcforce_shift

* select vmid, vlo (sel0) or vhi (sel1)
* The gates are wide enough to recharge the input pairs' gates in a few ns after the output steps.
xmmid vmid pick s1n s1p vdda vss vcforce_gate wn=8u wp=16u
xmhi vhi pick s1p s1n vdda vss vcforce_gate wn=8u wp=16u
xmpick pick target s0n s0p vdda vss vcforce_gate wn=8u wp=16u
xmlo vlo target s0p s0n vdda vss vcforce_gate wn=8u wp=16u

* bias from rppd, on only while forced
xbsw bsrc fn vdda vdda sg13_hv_pmos w=4u l=0.45u
xbr bsrc nb vss rppd w=1u l=22u b=3 ; 24 kOhm, 40 uA at tt
xbd nb nb vss vss sg13_hv_nmos w=20u l=2u ng=2
xboff nb fn vss vss sg13_hv_nmos w=1u l=0.45u
xbpn pb nb vss vss sg13_hv_nmos w=40u l=2u ng=4 ; twice the bias
xbpd pb pb vdda vdda sg13_hv_pmos w=80u l=2u ng=8
xbpoff pb fp vdda vdda sg13_hv_pmos w=1u l=0.45u

* cascode gate bias, a threshold plus about 0.3 V from each rail
xcnb cn pb vdda vdda sg13_hv_pmos w=10u l=2u ; quarter of the bias
xcnd cn cn vss vss sg13_hv_nmos w=4u l=2u
xcpn cp nb vss vss sg13_hv_nmos w=5u l=2u ; quarter of the bias
xcpd cp cp vdda vdda sg13_hv_pmos w=20u l=2u ng=2
xcnoff cn fn vss vss sg13_hv_nmos w=1u l=0.45u
xcpoff cp fp vdda vdda sg13_hv_pmos w=1u l=0.45u

* input pairs, NMOS for the top of the window and PMOS for the bottom
xtn tn nb vss vss sg13_hv_nmos w=40u l=2u ng=4 ; 80 uA at tt
xn1 pd1 target tn vss sg13_hv_nmos w=80u l=1u ng=8 ; wide, near weak inversion for the most gm per current
xn2 pd2 out tn vss sg13_hv_nmos w=80u l=1u ng=8
xtp tp pb vdda vdda sg13_hv_pmos w=80u l=2u ng=8 ; 80 uA at tt
xp1 nd1 target tp tp sg13_hv_pmos w=160u l=1u ng=16 ; own well, no body effect near vdda
xp2 nd2 out tp tp sg13_hv_pmos w=160u l=1u ng=16

* summing diodes and cross mirrors, all cascoded
* Every mirror device sits under a cascode at the same drain voltage, so the output stage's 8:1 ratio
* and the cross mirrors hold, and the follower's offset stays well under a millivolt.
xpd1 pd1s pd1 vdda vdda sg13_hv_pmos w=80u l=1u ng=8 ; wide, so pd1 leaves the NMOS pair its headroom
xpd1c pd1 cp pd1s pd1s sg13_hv_pmos w=80u l=0.45u ng=8
xpd2 pd2s pd2 vdda vdda sg13_hv_pmos w=80u l=1u ng=8
xpd2c pd2 cp pd2s pd2s sg13_hv_pmos w=80u l=0.45u ng=8
xnd1 nd1s nd1 vss vss sg13_hv_nmos w=30u l=1u ng=4 ; wide, so nd1 leaves the PMOS pair its headroom
xnd1c nd1 cn nd1s vss sg13_hv_nmos w=60u l=0.45u ng=4
xnd2 nd2s nd2 vss vss sg13_hv_nmos w=30u l=1u ng=4
xnd2c nd2 cn nd2s vss sg13_hv_nmos w=60u l=0.45u ng=4
xnx nxs nd2 vss vss sg13_hv_nmos w=30u l=1u ng=4
xnxc pd1 cn nxs vss sg13_hv_nmos w=60u l=0.45u ng=4
xpx pxs pd2 vdda vdda sg13_hv_pmos w=80u l=1u ng=8
xpxc nd1 cp pxs pxs sg13_hv_pmos w=80u l=0.45u ng=8

* cascoded output, eight times the diodes, 640 uA idle at tt
* Settling C1 + C2 to 1.5 mV in 160 ns takes about 5 mS at the ends of the window, where one pair works,
* and the cascodes give the gain that keeps the static error under 0.5 mV.
xpo po pd1 vdda vdda sg13_hv_pmos w=640u l=1u ng=64
xpc out cp po po sg13_hv_pmos w=640u l=0.45u ng=64
xno no nd1 vss vss sg13_hv_nmos w=240u l=1u ng=32
xnc out cn no vss sg13_hv_nmos w=480u l=0.45u ng=32

* park the output at the selected tap while idle
* With both sides of the open switches near the window, their gates sit below their sources and the
* leakage into vctrl and vz stays in the picoamperes, where a floating output would let it reach 1 nA at 110 C.
xpark out fn target vss sg13_hv_nmos w=1u l=0.45u

* pin every inner node while idle
* Nodes left between two off devices are set only by leakage, and the operating point of a deck that
* holds this block idle then fails to converge.
xup1 pd1 fp vdda vdda sg13_hv_pmos w=1u l=0.45u
xup2 pd2 fp vdda vdda sg13_hv_pmos w=1u l=0.45u
xup3 pd1s fp vdda vdda sg13_hv_pmos w=1u l=0.45u
xup4 pd2s fp vdda vdda sg13_hv_pmos w=1u l=0.45u
xup5 pxs fp vdda vdda sg13_hv_pmos w=1u l=0.45u
xup6 po fp vdda vdda sg13_hv_pmos w=1u l=0.45u
xup7 tn fp vdda vdda sg13_hv_pmos w=1u l=0.45u
xdn1 nd1 fn vss vss sg13_hv_nmos w=1u l=0.45u
xdn2 nd2 fn vss vss sg13_hv_nmos w=1u l=0.45u
xdn3 nd1s fn vss vss sg13_hv_nmos w=1u l=0.45u
xdn4 nd2s fn vss vss sg13_hv_nmos w=1u l=0.45u
xdn5 nxs fn vss vss sg13_hv_nmos w=1u l=0.45u
xdn6 no fn vss vss sg13_hv_nmos w=1u l=0.45u
xdn7 tp fn vss vss sg13_hv_nmos w=1u l=0.45u

* output switches
* The PMOS wells follow the output while forced, so the switches lose no drive to body effect at vhi,
* and go to vdda while idle, so no junction into vctrl or vz is forward biased.
xwon well fn out well sg13_hv_pmos w=2u l=0.45u
xwonn well fp out vss sg13_hv_nmos w=2u l=0.45u
xwoff well fp vdda vdda sg13_hv_pmos w=2u l=0.45u
xsvc out vctrl fp fn well vss vcforce_gate wn=10u wp=20u ; C2 alone, and little junction leakage into vctrl
xsvz out vz fp fn well vss vcforce_gate wn=200u wp=400u ; about 100 ohm over the window, so C1 settles in 8 ns

* wire loads
xwout out vss cparasitic c=20f
xwt target vss cparasitic c=5f

.ends vcforce
