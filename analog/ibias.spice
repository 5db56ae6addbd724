.subckt ibias ib_ctle ib_lim ib_cp ib_rb vdd vss

* CONSTANT-GM CORE
XP1 pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u      ; long L for matching and output resistance
XP2 ng pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XN1 ng ng vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u      ; near weak inversion at 20 uA
XN2 pg ng nr vss sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u   ; K = 4
XR nr vss vss rppd w=1u l=18.22u                                                       ; 4.78 kohm sets 20 uA

* START-UP
XS1 su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; weak pull-up, under 1 uA
XS2 su ng vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u     ; pulls su low once ng is up
XS3 pg su vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u     ; kicks pg low when the core is off

* OUTPUTS
XO1 ib_ctle pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XO2 ib_lim pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XO3 ib_cp pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XO4 ib_rb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
Cw1 pg vss 5f                                   ; wire
.ends ibias
