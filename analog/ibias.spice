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

* VGS LOOP: Vgs(XQA)/rppd, which falls with the threshold as the cores' current rises with temperature
XQA a r vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u      ; wide: weak inversion, steep Vgs drift
XQB p a r vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u         ; puts Vgs(XQA) on XRC
XRC r vss vss rppd w=0.5u l=60u                                                         ; 31 kohm, 9 uA at tt 27 C
XPP p p vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XPA a p vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XPI a pg vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u     ; start-up from the core, about 1 uA
XCP p vdd cap_cmim w=6u l=6u                                                            ; loop compensation

* ib_rb: 8.5 uA of the ring core and 14.6 uA of the Vgs loop less 3.1 uA of the main core; 21.0 / 20.0 / 18.2 uA
* at -40 / 27 / 125 C (tt), 20.9 / 17.7 uA at ff and 21.2 / 18.7 uA at ss (-40 / 125 C). It falls with temperature
* and at ff as the ring loads' threshold does, so the swing (ib_rb times an rppd in replica_bias) follows that
* threshold: the stage's diode loads carry 39-45 % of the tail at the low level at seven corners, ss to ff, -40 to
* 125 C (a deck of the bias and one stage at rest). On the flat 19.8-20.0 uA of the earlier mix they carried 78 %
* with fast transistors at 125 C, the biased load sat near its threshold, and the replica chain's pulse died before
* D2 (design notes, Oscillator). The ring's tail comes from the same current, so the ring keeps most of its
* flatness over temperature. The main core's part is subtracted: it rises most at ff, and the sink's +3 % for
* +60 mV (XN2's DIBL) cancels the others', so ib_rb moves 0.1 % for +-60 mV.
XO4A ib_rb ng vss vss sg13_lv_nmos w=0.76u l=1u ng=1 ad=0.2204p as=0.2204p pd=2.1u ps=2.1u      ; sink on XN1: 3.1 uA of the main core
XO4B ib_rb rg vdd vdd sg13_lv_pmos w=15u l=2u ng=2 ad=2.175p as=4.35p pd=15.58u ps=31.16u     ; ring core, 8.5 uA
XO5 ib_rb p vdd vdd sg13_lv_pmos w=13.05u l=2u ng=2 ad=1.892p as=3.785p pd=13.63u ps=27.26u  ; Vgs loop, 14.6 uA
Cw3 rg vss 5f                                   ; wire
Cw2 p vss 5f                                    ; wire
Cw1 pg vss 5f                                   ; wire
.ends ibias
