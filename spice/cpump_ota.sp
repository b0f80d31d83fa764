* Pump dump-node follower

.subckt cpump_ota inp inn out vbn vbp vdda vss

* input pairs, PMOS for the bottom of the window and NMOS for the top
xtn tn vbn vss vss sg13_hv_nmos w=79.2u l=4u ng=8 ; two units, 33 uA
xn1 pd1 inp tn vss sg13_hv_nmos w=40u l=1u ng=4 ; weak inversion, so the pair works down to 0.8 V
xn2 pd2 inn tn vss sg13_hv_nmos w=40u l=1u ng=4
xtp tp vbp vdda vdda sg13_hv_pmos w=120u l=2u ng=8 ; two units, 33 uA
xp1 nd1 inp tp tp sg13_hv_pmos w=80u l=1u ng=8 ; own well, no body effect near vdda
xp2 nd2 inn tp tp sg13_hv_pmos w=80u l=1u ng=8

* summing diodes and cross mirrors
* Wide diodes keep the folding nodes a threshold from their rails, which leaves both pairs
* their drain headroom at the ends of the window.
xpd1 pd1 pd1 vdda vdda sg13_hv_pmos w=40u l=1u ng=4
xpd2 pd2 pd2 vdda vdda sg13_hv_pmos w=40u l=1u ng=4
xnd1 nd1 nd1 vss vss sg13_hv_nmos w=30u l=1u ng=4
xnd2 nd2 nd2 vss vss sg13_hv_nmos w=30u l=1u ng=4
xnx pd1 nd2 vss vss sg13_hv_nmos w=30u l=1u ng=4
xpx nd1 pd2 vdda vdda sg13_hv_pmos w=40u l=1u ng=4

* output, six times the diodes
xpo out pd1 vdda vdda sg13_hv_pmos w=240u l=1u ng=24 ; 200 uA idle, 400 uA peak
xno out nd1 vss vss sg13_hv_nmos w=180u l=1u ng=24

.ends cpump_ota
