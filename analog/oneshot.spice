.subckt oneshot x armn vbn vbp f fb vdd vss
* junction areas computed by the kit (as=ad=0)
* vbp unused: the starved pull-down alone sets W
* falling-edge detector: sn low from x falling until xdd falls
XI0P xb x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XI0N xb x vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
* long-L pull-down: set pulse ~150 ps, longer than the reset pulse, so an
* edge that lands during reset still sets the latch when reset ends
XI1P xdd xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI1N xdd xb vss vss sg13_lv_nmos w=0.3u l=1.2u ng=1 m=1
* ARM LATCH: m = not armn while xb is low, held while xb is high, so the arm that the edge meets decides it and
* an arm that changes near the edge cannot cut the set pulse; clocked inverters on xb and xbb. Clocked on x at
* first, the latch reopened as x rose after a one-bit low while xdd, slow to fall at ss, still held the set stack
* open: the next window's arm then fired it (delay bench at ss: 10 of 23 one-bit-run edges). Its input stacks are
* 1.2u / 0.8u: with 0.6u / 0.4u, m rose too slowly at ss after an arm 0.36 UI ahead of the edge and the edge
* was lost (1 of 28)
XBBP xbb xb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XBBN xbb xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLP1 lp armn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XLP2 m xb lp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XLN2 m xbb ln vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XLN1 ln armn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMIP mb m vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMIN mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XKP1 kp mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XKP2 m xbb kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XKN2 m xb kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XKN1 kn mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* set: sn low from x falling until xdd falls, only if the latched arm m is high
XSP sn xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSQ sn xdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSR sn m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSN1 sn xb sd vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSN2 sd xdd se vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSN3 se m vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ m settled half a UI before the edge
Cwm m vss 1f
* NAND SR latch: sn low sets a=1, b=0; rn low resets; a and b equally loaded
XAP1 a sn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XAP2 a b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XAN1 a sn an vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XAN2 an b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XBP1 b rn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XBP2 b a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XBN1 b rn bn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XBN2 bn a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* output drivers: each drives one side of a ring stage pair (3 x 2u/0.13u)
XFP f a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XFN f a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XGP fb b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XGN fb b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* W: c discharged by two ring tail units (1u/1u at vbn) while a is high,
* W ~ C (VDD - Vtrip) / I tracks the ring's C Vsw / I stage delay; the
* ramp starts from a, not fb, so fewer gate delays (which drift with the
* corner, not with the ring) add to W. a falls first at reset, so the wide
* pull-up restores c early
XTP c a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XTN c a ts vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XTS ts vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2
* timing cap, same MIM as the ring's node caps: W ~ 1.2 UI, so a rise has
* 3 UI - W to settle before a gap-3 fall, and the pulse still crosses at a3
XCT c vss cap_cmim w=2.7u l=2.7u
* trip and reset driver: rn low from c falling through mid-rail until c is
* restored; 1u so the trip adds little delay on the slow ramp
XRP ad c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRN ad c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRQ rn ad vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRM rn ad vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* wire
Cwa a vss 2f
Cwb b vss 2f
.ends oneshot
