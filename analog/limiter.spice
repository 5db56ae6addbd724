.subckt limiter inp inn limp limn ib vdd vss

* STAGE 1, 240 uA
XR1a vdd an vss rppd w=0.5u l=4.593u            ; 2.5 kohm, output CM 0.90 V for stage 2
XR1b vdd ap vss rppd w=0.5u l=4.593u
XM1a c1n inp s1 vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.03p as=3.045p pd=15.16u ps=22.74u    ; gm/ID near 14 at 120 uA
XM1b c1p inn s1 vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.03p as=3.045p pd=15.16u ps=22.74u
XC1a an vdd c1n vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.03p as=3.045p pd=15.16u ps=22.74u    ; cascode, cuts Miller on the CTLE load
XC1b ap vdd c1p vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.03p as=3.045p pd=15.16u ps=22.74u
XM1t s1 ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=12 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XX1a an ap x1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u      ; weak positive feedback, loop gain well under 1
XX1b ap an x1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XX1t x1 ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* STAGE 2, 280 uA, RING LEVELS
XR2a vdd limn vss rppd w=1u l=5.254u            ; 1.43 kohm x 280 uA = 0.40 V swing below vdd
XR2b vdd limp vss rppd w=1u l=5.254u
XM2a c2n ap s2 vss sg13_lv_nmos w=10.5u l=0.13u ng=3 ad=2.03p as=2.03p pd=15.16u ps=15.16u     ; small, it loads stage 1
XM2b c2p an s2 vss sg13_lv_nmos w=10.5u l=0.13u ng=3 ad=2.03p as=2.03p pd=15.16u ps=15.16u
XC2a limn vdd c2n vss sg13_lv_nmos w=10.5u l=0.13u ng=3 ad=2.03p as=2.03p pd=15.16u ps=15.16u  ; cascode
XC2b limp vdd c2p vss sg13_lv_nmos w=10.5u l=0.13u ng=3 ad=2.03p as=2.03p pd=15.16u ps=15.16u
XM2t s2 ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=12 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* The cross pair's 40 uA joins the low side when switched, so the swing stays (240 + 40) uA x 1.43 kohm.
XX2a limn limp x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; loop gain near 0.35
XX2b limp limn x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XX2t x2 ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* BIAS
XM0 ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u          ; 20 uA in, 20 uA a unit
Cw1 an vss 2f                                   ; wire
Cw2 ap vss 2f                                   ; wire
Cw3 ib vss 3f                                   ; wire
.ends limiter
