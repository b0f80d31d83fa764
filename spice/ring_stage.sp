* Ring stage

.subckt ring_stage inp inn outp outn vtune vtail h0 h1 h2 h3 vdda vss

* loads
XRp vdda outp vss rppd w=1u l=3.6u b=0 ; 1.0 kOhm, two thirds of the load at mid tuning
XRn vdda outn vss rppd w=1u l=3.6u b=0
XMp outp vtune vdda vdda sg13_hv_pmos w=16u l=0.45u ng=4 ; 0.26 to 0.72 mS at full swing over the vctrl window
XMn outn vtune vdda vdda sg13_hv_pmos w=16u l=0.45u ng=4

* pair and tail
* Two devices a side, because the kit draws each npn13G2's area mismatch on its own whatever Nx.
* ring_core places two cells a stage, so four draws a side average the pair's offset.
XQp1 outn inp tail vss npn13G2 Nx=1 ; smallest device, it is the previous stage's load
XQp2 outn inp tail vss npn13G2 Nx=1
XQn1 outp inn tail vss npn13G2 Nx=1
XQn2 outp inn tail vss npn13G2 Nx=1
XMtail tail vtail vss vss sg13_hv_nmos w=96u l=1u ng=8 ; 0.45 to 0.6 mA, vdsat near 0.2 V

* band bank, binary from a 10.5 fF unit
* A weak PMOS holds an open plate at vdda, so the node has a DC level and the switch junction stays reverse biased.
XCp0 outp bp0 cap_cmim w=2.65u l=2.65u ; 10.5 fF
XCn0 outn bn0 cap_cmim w=2.65u l=2.65u
XSp0 bp0 h0 vss vss sg13_hv_nmos w=3u l=0.45u ; width scales with the unit, so every bit has the same RC
XSn0 bn0 h0 vss vss sg13_hv_nmos w=3u l=0.45u
XUp0 bp0 h0 vdda vdda sg13_hv_pmos w=0.3u l=5u ; some 300 kOhm, far above the unit reactance
XUn0 bn0 h0 vdda vdda sg13_hv_pmos w=0.3u l=5u
XCp1 outp bp1 cap_cmim w=3.74u l=3.74u ; 21 fF
XCn1 outn bn1 cap_cmim w=3.74u l=3.74u
XSp1 bp1 h1 vss vss sg13_hv_nmos w=6u l=0.45u
XSn1 bn1 h1 vss vss sg13_hv_nmos w=6u l=0.45u
XUp1 bp1 h1 vdda vdda sg13_hv_pmos w=0.3u l=5u
XUn1 bn1 h1 vdda vdda sg13_hv_pmos w=0.3u l=5u
XCp2 outp bp2 cap_cmim w=5.29u l=5.29u ; 42 fF
XCn2 outn bn2 cap_cmim w=5.29u l=5.29u
XSp2 bp2 h2 vss vss sg13_hv_nmos w=12u l=0.45u ng=2
XSn2 bn2 h2 vss vss sg13_hv_nmos w=12u l=0.45u ng=2
XUp2 bp2 h2 vdda vdda sg13_hv_pmos w=0.3u l=5u
XUn2 bn2 h2 vdda vdda sg13_hv_pmos w=0.3u l=5u
XCp3 outp bp3 cap_cmim w=7.48u l=7.48u ; 84 fF
XCn3 outn bn3 cap_cmim w=7.48u l=7.48u
XSp3 bp3 h3 vss vss sg13_hv_nmos w=24u l=0.45u ng=4
XSn3 bn3 h3 vss vss sg13_hv_nmos w=24u l=0.45u ng=4
XUp3 bp3 h3 vdda vdda sg13_hv_pmos w=0.3u l=5u
XUn3 bn3 h3 vdda vdda sg13_hv_pmos w=0.3u l=5u
.ends ring_stage
