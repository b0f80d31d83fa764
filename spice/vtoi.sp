* Control voltage to load conductance

.subckt vtoi vctrl vswing ibias bypass vtune vtail vdda vss

* bias mirrors
XMb ibias ibias vss vss sg13_hv_nmos w=20u l=2u ng=2 ; 0.79 V on the pin at 20 uA, tt
XMbp pb ibf vss vss sg13_hv_nmos w=5u l=2u ; a quarter of XMb, 5 uA, enough to hold pb

* mirror gate filter
* XMbp, XMs2, XMst and XMt3 copy ibias into vtune and vtail, so the bias block's noise above the
* loop's bandwidth went straight into the ring. 100 kOhm and 4 pF put the corner near 400 kHz.
XRbf ibias ibf vss rppd w=0.5u l=192u b=0 ; 100 kOhm, no DC current, as it feeds gates only
XCbf ibf vss cap_cmim w=51.6u l=51.6u ; 4 pF
XMpb pb pb vdda vdda sg13_hv_pmos w=2u l=2u ; diode for XMtp, whose 10u gives 25 uA

* filter bypass
* The three gate filters start from their power-down levels, up to 1 V from their final ones, and with
* 0.4 us time constants they were still far off at the first band count. pll_ctrl holds bypass high
* through BIAS and RING, so each filter node follows its source while the bias comes up.
XMbyn byn bypass vss vss sg13_hv_nmos w=2u l=0.45u ; beats XMbyp with bypass at 1.14 V and vdda at 1.89 V
XMbyp byn bypass vdda vdda sg13_hv_pmos w=0.3u l=4u ; weak, draws well under 1 uA while bypass is high
XMbyi byh byn vss vss sg13_hv_nmos w=1u l=0.45u ; inverter, drives only the switch gates
XMbyip byh byn vdda vdda sg13_hv_pmos w=2u l=0.45u ; twice the NMOS, for even edges
XSbfn ibias byh ibf vss sg13_hv_nmos w=4u l=0.45u ; 9 kOhm at 0.8 V at ss, 2 fC into 4 pF is 0.5 mV
XSbfp ibias byn ibf vdda sg13_hv_pmos w=4u l=0.45u ; as wide as the NMOS, so the gate pair stays under 25 kOhm from 0.9 to 1.2 V at ss

* V-to-I, 78 uA/V into the slope resistor and twice that into the replica
* The copy is mirrored because a pass device under the replica would have no headroom at vctrl = 1.3 V.
XRv n vss vss rppd w=0.5u l=25u b=0 ; 12.8 kOhm, tracks the ring loads
XMv n gp vdda vdda sg13_hv_pmos w=60u l=1u ng=6 ; saturated up to vctrl = 1.3 V at 1.71 V
XMv2 k gp vdda vdda sg13_hv_pmos w=60u l=1u ng=6 ; long channel, its drain sits at k, not at n
XMk k k vss vss sg13_hv_nmos w=10u l=1u ng=2 ; 1:2 with XMk2, 1 um for matching
XMk2 d k vss vss sg13_hv_nmos w=20u l=1u ng=4 ; 1:2 with XMk, sinks twice the V-to-I current from the replica

* Ic replica, one load PMOS of a ring_stage cell
* It runs at the full 0.35 V drop, so the load current at the bottom of the swing follows vctrl linearly.
* Its transconductance over the ring's load gates sets the vtune loop's unity gain. At half a load that
* was 25 MHz at ss, 1.3 V, and vtune fell 3.6 dB by 35 MHz.
XMrep d tf vdda vdda sg13_hv_pmos w=16u l=0.45u ng=4 ; as the loads, so it tracks them

* error amplifier, rail to rail
* vctrl = 0.3 V is below an NMOS threshold and 1.3 V leaves a PMOS pair no room, so both pairs are used.
* XMsw moves the PMOS tail current to the NMOS pair above the pin voltage, which keeps the gain of the loop nearly flat.
XMtp tp pb vdda vdda sg13_hv_pmos w=10u l=2u ; 25 uA
XMp1 c1 vctrl tp vdda sg13_hv_pmos w=20u l=1u ; weak inversion
XMp2 x1 nf tp vdda sg13_hv_pmos w=20u l=1u ; matches XMp1
XMsw sw ibias tp vdda sg13_hv_pmos w=20u l=1u ; as wide as the pair, so it takes the tail as the inputs rise
XMsd sw sw vss vss sg13_hv_nmos w=20u l=2u ng=2 ; 1:1 with XMtn
XMtn tn sw vss vss sg13_hv_nmos w=20u l=2u ng=2 ; NMOS pair tail, the current XMsw steers
XMn1 a1 vctrl tn vss sg13_hv_nmos w=10u l=1u ; weak inversion
XMn2 a2 nf tn vss sg13_hv_nmos w=10u l=1u ; matches XMn1
XMa1 a1 a1 vdda vdda sg13_hv_pmos w=4u l=1u ; 1:1 mirrors fold the NMOS pair's currents
XMa1o x1 a1 vdda vdda sg13_hv_pmos w=4u l=1u ; matches XMa1
XMa2 a2 a2 vdda vdda sg13_hv_pmos w=4u l=1u ; as XMa1
XMa2o gp a2 vdda vdda sg13_hv_pmos w=4u l=1u ; matches XMa2
XMx1 x1 x1 vss vss sg13_hv_nmos w=2u l=1u ; 1:1 with XMx1o, small, as it carries the folded current only
XMx1o gp x1 vss vss sg13_hv_nmos w=2u l=1u ; matches XMx1
XMc1 c1 c1 vss vss sg13_hv_nmos w=2u l=1u ; 1:1 with XMc1o, folds the PMOS pair's current
XMc1o a2 c1 vss vss sg13_hv_nmos w=2u l=1u ; matches XMc1

* Miller compensation
* Broken at its feedback input in the vtoi bench, 120 fF and 15.7 kOhm left 32.5 deg at ff (vmid, 119 MHz).
XCc gp cz cap_cmim w=12.7u l=12.7u ; 242 fF, 59.6 deg at ff, unity gain 23 to 86 MHz at tt, ss and ff (13 MHz at ss, -40 C)
XRz cz n vss rppd w=1u l=40u b=0 ; 10.5 kOhm, a larger one (31 kOhm) left 14 deg at ff

* vtune loop, common gate
* The 36 uA through XMcg also comes out of the replica and is the offset for the lowest load conductance.
XRd vdda dref vss rppd w=0.5u l=38u b=0 ; 19.4 kOhm, 0.35 V at 18 uA
XMg2 g2 g2 dref vdda sg13_hv_pmos w=20u l=0.5u ng=2 ; diode that sets XMcg's gate, half of it at half its current
XMs2 g2 ibf vss vss sg13_hv_nmos w=18u l=2u ng=2 ; 18 uA
XMcg vtune g2f d vdda sg13_hv_pmos w=40u l=0.5u ng=4 ; twice XMg2 at twice its current, so d sits at dref
XMst vtune ibf vss vss sg13_hv_nmos w=36u l=2u ng=4 ; 36 uA, twice XMs2

* temperature share of the offset
* The ring slows by some 14 % from -40 to 110 C at a fixed band and vctrl. XMtc sinks a share of the
* replica current from d that rises by about 60 uA over that range and leaves the slope current, and so
* the gain, alone. It is a cascode, so the resistors do not load d, which slowed the vtune loop.
XMtc d vdda j vss sg13_hv_nmos w=20u l=1u ; 14 to 75 uA, its source sits at j, some 1 V below vdda
XRsd vdda j vss rsil w=1u l=460u b=0 ; 3.2 kOhm at 27 C, whose 3100 ppm/K takes its current down as the die warms
XRsk j vss vss rppd w=1u l=8.1u b=0 ; 2.1 kOhm, some 14 uA more than XRsd carries at -40 C

* reference filter
* d follows XMcg's gate, so the noise of XMs2, XRd and XMg2 moved the replica's drain. The gate
* draws no current, and the filter holds it in the common-gate loop's band.
XRgf g2 g2f vss rppd w=0.5u l=192u b=0 ; 100 kOhm
XCgf g2f vdda cap_cmim w=51.6u l=51.6u ; 4 pF, to vdda, as d and dref are
XSgfn g2 byh g2f vss sg13_hv_nmos w=4u l=0.45u ; as XSbfn, g2 settles between 0.45 and 0.65 V
XSgfp g2 byn g2f vdda sg13_hv_pmos w=4u l=0.45u ; as XSbfp, g2 starts near vdda, where only the PMOS conducts

* full load replica, a quarter of one side of a ring_stage cell
XRr1 vdda r1 vss rppd w=1u l=3.6u b=0 ; the ring's load, four in series for a quarter of its current
XRr2 r1 r2 vss rppd w=1u l=3.6u b=0 ; as XRr1
XRr3 r2 r3 vss rppd w=1u l=3.6u b=0 ; as XRr1
XRr4 r3 x vss rppd w=1u l=3.6u b=0 ; as XRr1
XMrl x vtune vdda vdda sg13_hv_pmos w=4u l=0.45u ; one of the four load fingers
XMc x vdda er vss sg13_hv_nmos w=10u l=0.45u ; puts er within 0.1 V of the ring tail node
XMrt er af vss vss sg13_hv_nmos w=24u l=1u ng=2 ; a quarter of a cell's tail

* swing reference filter
* vtail holds the replica's drop at vswing, so noise on vswing above the loop's bandwidth moved the tails.
XRsf vswing vsf vss rppd w=0.5u l=192u b=0 ; 100 kOhm, into a gate only
XCsf vsf vss cap_cmim w=51.6u l=51.6u ; 4 pF
XSsf vswing byn vsf vdda sg13_hv_pmos w=2u l=0.45u ; 10 kOhm at vdda - 0.35 V at ss, where an NMOS has no drive, well under vswing's 35 kOhm

* vtail amplifier
XMt3 t3 ibf vss vss sg13_hv_nmos w=40u l=2u ng=4 ; 40 uA
XM31 e31 x t3 vss sg13_hv_nmos w=20u l=1u ng=2 ; input pair on the 40 uA tail
XM32 e32 vsf t3 vss sg13_hv_nmos w=20u l=1u ng=2 ; matches XM31
XM31d e31 e31 vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ; wide, so the input pair keeps 0.2 V at 1.71 V
XM31o vtail e31 vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ; 1:1 with XM31d
XM32d e32 e32 vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ; as XM31d
XM32o f3 e32 vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ; 1:1 with XM32d
XMf3 f3 f3 vss vss sg13_hv_nmos w=2u l=1u ; 1:1 with XMf3o, small, as it carries the folded current only
XMf3o vtail f3 vss vss sg13_hv_nmos w=2u l=1u ; matches XMf3

* wire loads
XWt vtune vss cparasitic c=20f ; runs to the ring, whose sixteen load gates and spine are in its extraction
XWa vtail vss cparasitic c=20f ; runs to the ring's tails
XWn n vss cparasitic c=5f ; slope node wiring estimate
XWd d vss cparasitic c=5f ; replica drain wiring estimate
* loop probes, as a schematic's stability probes: 0 V in series and 0 A into the node, so they
* carry nothing except in the vtoi bench, which breaks each loop here in turn by voltage and
* current injection (the error amplifier at its feedback input, the vtune common-gate loop at the
* replica's gate, the vtail loop at the replica tail's gate)
Vla n nf 0
Ila vss nf 0
Vlt vtune tf 0
Ilt vss tf 0
Vlv vtail af 0
Ilv vss af 0
.ends vtoi
