.subckt replica_bias vctrl band4 band3 band2 band1 band0 vbn vbp ib vdd vss
* junction areas computed by the kit (as=ad=0)
* mirror unit 1u/2u carries 1 uA: ib (20 uA) is 20 units

* BIAS LINES
XNIB ib ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=20
* cascode gate vcb: two stacked diodes on 5 uA; a diode's Vgs hardly moves
* with the few % its current changes with VDD
XND nd ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=5
XPD nd nd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XPDO vcb nd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XD1 vcb vcb dd vss sg13_lv_nmos w=3u l=1u ng=1 m=1
XD2 dd dd vss vss sg13_lv_nmos w=3u l=1u ng=1 m=1
XCVCB vcb vss cap_cmim w=14u l=14u            ; holds vcb against the cascode gates, which the loop signal kicks
* vr = 10 uA x 60 kohm from ground, the V-to-I reference; cascoded sink
XNR nr ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10
XCNR pr vcb nr vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XPR pr pr vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
XPRO vr pr vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
XRR vr vss vss rppd w=0.5u l=115u
* vlow = VDD - 0.6 V on 10 uA at tt, the swing reference; ib (ib_rb) falls with the ring loads' threshold, so the
* swing runs 0.47-0.71 V from ff at 125 C to ss at -40 C and the diode loads carry 39-45 % of the tail (ibias)
XRSL vdd vlow vss rppd w=0.5u l=120.1u
XCSW vlow vcb csw vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XNSW csw ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10
XCVL vdd vlow vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1   ; gate cap: through the XQ2 Cgd, vlow moved a tenth of each vbp step
* XCVG: vlow follows VDD by 0.83-0.87 above a few MHz; sized when it followed by 0.85-0.9 at DC, so that vbp's
* tracking stayed flat. On ib_rb with the main core subtracted it follows by 0.95-0.97 at DC (design notes)
XCVG vlow vss cap_cmim w=11.5u l=11.5u                   ; 200 fF

* V-TO-I
* twin source followers on rppd: XM1 adds I1 at x, XM2 takes I2 out at y, so
* I1 - I2 = (vctrl - vr)/R and Vt leaves the tail current
XM1 x vctrl s1 vss sg13_lv_nmos w=3.2u l=0.5u ng=1 m=1   ; 0.5 um: the Cgd of a 1 um device kicked x the wrong way on a vctrl step
XR1 s1 vss vss rppd w=0.5u l=42u
XM2 y vr s2 vss sg13_lv_nmos w=3.2u l=0.5u ng=1 m=1
XR2 s2 vss vss rppd w=0.5u l=42u

* BAND DAC
* fixed part 21 units plus XRC's 4 uA; band DAC 1, 2, 4, 8, 16 units
XNF dsum ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=21
XS0 dsum band0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN0 d0 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XS1 dsum band1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN1 d1 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
XS2 dsum band2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN2 d2 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4
XS3 dsum band3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XN3 d3 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
XS4 dsum band4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XN4 d4 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16
XCS x vcb dsum vss sg13_lv_nmos w=12u l=0.5u ng=1 m=1    ; holds the DAC drains at 0.33 V with a small drain on x
* x follows VDD, so this 150 kohm adds 0.4 uA per 60 mV: the tail then rises with
* VDD as the swing reference does, where vr's rise with ib would take I2 the other way
XRC x vss vss rppd w=0.5u l=290u

* REFERENCE FOLD
* x is the reference's only pole, about 0.1 ns
XPX x x vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=4
XPO y x vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=4

* CURRENT REPLICA AND COMPARISON
* the replica tail at 1/3 scale sinks from y through a pair device at the high
* level; the diode XPY takes Ib plus the replica's excess over the reference.
* XPY puts y 15-40 mV below vlow, the level of the ring's conducting drain, so the
* replica follows the ring's tail out of saturation at ss and 1.08 V
XYP y vdd yt vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XYT yt vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=3
XNYB nyb ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=20     ; Ib
XCYB y vcb nyb vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XPY y y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2     ; short and narrow: y is one of the two fast poles of the loop
XPK md y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4    ; x2 into md
XPS pb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1    ; x1/2 into the trim

* SINK ON vbn
* x4 NMOS mirror: loop gain 8 from y's current, unity near 130 / 205 / 260 MHz
* at ss / tt / ff; vbn itself is the dominant pole
XMD md md vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMK kk md vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8
XMKC vbn vcb kk vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8

* TRIM
* pb settles where XPY carries exactly Ib (XPS's half against XNS), so the
* pull-up's own error and its VDD slope leave the replica
XNS ns ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10
XCNS pb vcb ns vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* pb's caps split about as pb follows VDD at DC (0.9): a large gate cap to VDD alone let 40 MHz supply ripple onto
* vbn, and no cap left a 6 % tail after a vctrl step (design notes, Loop damping)
XCPB vdd pb vdd vdd sg13_lv_pmos w=7u l=7u ng=1 m=1      ; 0.56 pF with pb at 0.62 V
XCPG pb vss cap_cmim w=5.16u l=5.16u                     ; 40 fF
XPV vbn pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=10      ; 1 um: a vbn step moves its current little; pb sits near y

* FEEDFORWARD
* a follower of vctrl puts vbn's step on vbn through XCF before the loop answers:
* sf steps 75 mV for 100 mV, XCF carries 11 mV onto the ring's 0.8 pF
XF1 vdd vctrl sf vss sg13_lv_nmos w=8u l=0.3u ng=1 m=2   ; short: the load on vctrl goes from 12 to 24 fF
XRF sf vss vss rppd w=0.5u l=10.5u                       ; 46 uA at vctrl = 0.6 V
XCF sf vbn cap_cmim w=9.7u l=9.7u

* SWING REPLICA
* 1/3 scale (biased load 8 x 0.7u, diode 4 x 1u), input held at the high level
XRL rep vbp vdd vdd sg13_lv_pmos w=1.8667u l=0.13u ng=1 m=1
XRD rep rep vdd vdd sg13_lv_pmos w=1.3333u l=0.13u ng=1 m=1
XRP rep vdd rt vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRT rt vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=3

* SWING AMPLIFIER
* vbp rises while rep sits above vlow; vbp carries only the loads' gate
* capacitance, unity near 410 / 615 / 690 MHz at ss / tt / ff
XQT qt ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=60
XQ1 q1 rep qt vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1      ; its gate is most of the capacitance on rep
XQ2 vbp vlow qt vss sg13_lv_nmos w=6u l=0.2u ng=1 m=1
XQ3 q1 q1 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 m=1
XQ4 vbp q1 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 m=1
.ends replica_bias
