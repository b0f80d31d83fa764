* Phase-frequency detector

.subckt pfd ref fb en up upb dn dnb qup qdn vddd vss

* state flip-flops
xffup qup qupn ref vddd rstb vddd vss sg13g2_dfrbp_1 ; kit flop, both outputs for the matched drivers
xffdn qdn qdnn fb vddd rstb vddd vss sg13g2_dfrbp_1 ; the same as UP so both paths match

* reset when both are high
xboth bothn qup qdn vddd vss sg13g2_nand2_1 ; smallest gate, drives one inverter

* delay the reset
* The delay keeps both outputs high long enough for the pump to switch fully, which removes the
* dead zone. Four inverters give 175 ps at ss and 87 ps at ff.
xdly1 dly1 bothn vddd vss sg13g2_inv_1 ; reset delay stage 1 of 4
xdly2 dly2 dly1 vddd vss sg13g2_inv_1 ; stage 2
xdly3 dly3 dly2 vddd vss sg13g2_inv_1 ; stage 3
xdly4 dly4 dly3 vddd vss sg13g2_inv_1 ; stage 4
xrst rstb dly4 en vddd vss sg13g2_and2_2 ; drives both reset pins, 12 gates

* UP and its complement
* The complement passes a transmission gate where the true output passes an inverter, so both see
* two stages. Near the inverter's threshold the gate's devices run at low overdrive, so its delay
* grows faster than the inverter's towards slow and cold, and its rising edge is carried by the
* PMOS, its falling edge by the NMOS. The sizes hold both edges of upb within 6 ps of up at tt, ss
* and ff and at the four crossings of the corner ranges (5.6 ps at ss and -40 C and 5.8 ps at ff,
* 110 C and 1.71 V in the lock detector bench). With 0.46 and 1.1 um, upb fell 8.9 ps after up rose
* at ss and -40 C.
xupa upa qup vddd vss sg13g2_inv_1 ; smallest, loads the flop output as the gate does
xupo up upa vddd vss sg13g2_inv_4 ; drives the pump steering gates and lockdet
xuptn qup vddd upc vss sg13_lv_nmos w=0.44u l=0.13u ; sets upb's rising edge, 0.01 um moves it about 1 ps
xuptp qup vss upc vddd sg13_lv_pmos w=1.16u l=0.13u ; sets upb's falling edge, brought in for ss and -40 C
xupbo upb upc vddd vss sg13g2_inv_4 ; matches xupo, so both outputs see one load

* DN and its complement
xdna dna qdn vddd vss sg13g2_inv_1 ; as on UP
xdno dn dna vddd vss sg13g2_inv_4 ; as on UP
xdntn qdn vddd dnc vss sg13_lv_nmos w=0.44u l=0.13u ; as on UP
xdntp qdn vss dnc vddd sg13_lv_pmos w=1.16u l=0.13u ; as on UP
xdnbo dnb dnc vddd vss sg13g2_inv_4 ; as on UP

* wire loads
xwrst rstb vss cparasitic c=5f
xwup up vss cparasitic c=15f
xwupb upb vss cparasitic c=15f
xwdn dn vss cparasitic c=15f
xwdnb dnb vss cparasitic c=15f

.ends pfd
