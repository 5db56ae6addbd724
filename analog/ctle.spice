.subckt ctle inp inn outp outn b1 b0 ib vdd vss

* LOADS
XRL1 vdd outn vss rppd w=4u l=4.815u            ; 330 ohm, 0.36 V drop puts the output CM at 0.86 V
XRL2 vdd outp vss rppd w=4u l=4.815u

* INPUT PAIR
XM1 outn inp sp vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=11.6p as=13.05p pd=84.64u ps=95.22u  ; gm/ID 12, VGS low enough to leave the tail 0.24 V
XM2 outp inn sn vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=11.6p as=13.05p pd=84.64u ps=95.22u

* DEGENERATION
XRS sp sn vss rppd w=2u l=5.285u                ; 720 ohm, DC gain -1.8 dB
XC0 sp sn cap_cmim w=6u l=6u                    ; 54 fF fixed zero, code 00

* TAIL, 1.1 mA A SIDE
XM0 ib ib vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u        ; 20 uA in
XM3 sp ib vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=55 ad=1.74p as=3.48p pd=12.58u ps=25.16u   ; x55, twice the largest steered current
XM4 sn ib vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=55 ad=1.74p as=3.48p pd=12.58u ps=25.16u

* BOOST, b0
XCa1 sp xa1 cap_cmim w=16u l=16u                ; 384 fF a side
XCa2 sn xa2 cap_cmim w=16u l=16u
XSa1 xa1 b0 vss vss sg13_lv_nmos w=60u l=0.13u ng=4 ad=8.7p as=13.05p pd=61.16u ps=91.74u      ; Ron well under 1/(wC) at 1 GHz
XSa2 xa2 b0 vss vss sg13_lv_nmos w=60u l=0.13u ng=4 ad=8.7p as=13.05p pd=61.16u ps=91.74u

* BOOST, b1
XCb1 sp xb1 cap_cmim w=23u l=23u                ; 794 fF a side
XCb2 sn xb2 cap_cmim w=23u l=23u
XSb1 xb1 b1 vss vss sg13_lv_nmos w=120u l=0.13u ng=8 ad=17.4p as=21.75p pd=122.32u ps=152.9u
XSb2 xb2 b1 vss vss sg13_lv_nmos w=120u l=0.13u ng=8 ad=17.4p as=21.75p pd=122.32u ps=152.9u

* BOOST, b1 AND b0
* The peaking saturates as the zero moves down, so code 11 needs a third cap; two series switches add it only there.
XCc1 sp xc1 cap_cmim w=28u l=28u                ; 1.18 pF a side
XCc2 sn xc2 cap_cmim w=28u l=28u
XSc1 xc1 b1 yc1 vss sg13_lv_nmos w=120u l=0.13u ng=8 ad=17.4p as=21.75p pd=122.32u ps=152.9u
XSc2 xc2 b1 yc2 vss sg13_lv_nmos w=120u l=0.13u ng=8 ad=17.4p as=21.75p pd=122.32u ps=152.9u
XSd1 yc1 b0 vss vss sg13_lv_nmos w=120u l=0.13u ng=8 ad=17.4p as=21.75p pd=122.32u ps=152.9u
XSd2 yc2 b0 vss vss sg13_lv_nmos w=120u l=0.13u ng=8 ad=17.4p as=21.75p pd=122.32u ps=152.9u

Cw1 sp vss 3f                                   ; wire
Cw2 sn vss 3f                                   ; wire
Cw3 ib vss 5f                                   ; wire
.ends ctle
