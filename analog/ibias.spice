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

* RING CORE: the main core at half scale with its K device cascoded. XN2's drain rides on VDD, and its DIBL
* (l=1u) makes the main core's current rise 3 % for +60 mV; XRN2's drain is held 0.1 V below rn instead.
XRP1 rg rg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u   ; wide: rg stays 0.2 V above rd at ss, 1.08 V
XRP2 rc rg vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u
XRNC rc rc rn vss sg13_lv_nmos w=16u l=1u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u   ; stacked diode sets the cascode gate rc
XRN1 rn rn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u      ; XN1's density at 9 uA
XRK rg rc rd vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u        ; a quarter of XRNC's width: rd sits 0.1 V below rn
XRN2 rd rn rr vss sg13_lv_nmos w=2u l=1u ng=1 m=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u   ; K = 4
XRR rr vss vss rppd w=0.5u l=18.22u                                                     ; twice XR
XRS1 su2 vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XRS2 su2 rn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRS3 rg su2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* RING CURRENT, FLAT OVER TEMPERATURE: Vgs(XQA)/rppd falls as the cores' rises
XQA a r vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u      ; wide: weak inversion, steep Vgs drift
XQB p a r vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u         ; puts Vgs(XQA) on XRC
XRC r vss vss rppd w=0.5u l=60u                                                         ; 31 kohm, 9 uA at tt 27 C
XPP p p vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XPA a p vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XPI a pg vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u     ; start-up from the core, about 1 uA
XCP p vdd cap_cmim w=6u l=6u                                                            ; loop compensation

* ib_rb: 4.9 uA of the ring core, 3.3 uA of the main core and 11.75 uA of the Vgs loop, 19.8-20.0 uA from -40 to
* 125 C (tt). XO4A leaves ib_rb rising 0.85 % for +60 mV on purpose: at ss the ring's tail leaves saturation below
* 1.14 V, and a lower ib_rb (less swing, lower vr) holds the frequency there. With the ring core alone ss pushes 0.9 %.
XO4A ib_rb pg vdd vdd sg13_lv_pmos w=1.2u l=2u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XO4B ib_rb rg vdd vdd sg13_lv_pmos w=8.4u l=2u ng=2 ad=1.218p as=2.436p pd=8.98u ps=17.96u
XO5 ib_rb p vdd vdd sg13_lv_pmos w=10.4u l=2u ng=2 ad=1.508p as=3.016p pd=11.98u ps=23.96u
Cw3 rg vss 5f                                   ; wire
Cw2 p vss 5f                                    ; wire
Cw1 pg vss 5f                                   ; wire
.ends ibias
