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

* RING CURRENT, FLAT OVER TEMPERATURE: Vgs(XQA)/rppd falls as the core's rises
XQA a r vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u      ; wide: weak inversion, steep Vgs drift
XQB p a r vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u         ; puts Vgs(XQA) on XRC
XRC r vss vss rppd w=0.5u l=60u                                                         ; 31 kohm, 9 uA at tt 27 C
XPP p p vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XPA a p vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XPI a pg vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u     ; start-up from the core, about 1 uA
XCP p vdd cap_cmim w=6u l=6u                                                            ; loop compensation
* 0.425 of the core's current plus 1.25 of the Vgs loop's: 19.8-20.0 uA from -40 to 125 C (tt)
XO4 ib_rb pg vdd vdd sg13_lv_pmos w=3.4u l=2u ng=1 ad=0.99p as=0.99p pd=7.38u ps=7.38u
XO5 ib_rb p vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u
Cw2 p vss 5f                                    ; wire
Cw1 pg vss 5f                                   ; wire
.ends ibias
