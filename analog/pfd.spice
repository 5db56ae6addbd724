.subckt pfd a b maskb clr sel vbn up upb dn dnb vdd vss
* a falling sets up, b falling sets dn, both set or clr (pfd_rst) resets both; each edge sets its latch node
* through a two-PMOS stack, one stage; the arm PMOS conducts only while the input was high a few
* gate delays ago (and, on the b side, maskb is high): an edge is seen once, a masked edge never, a level never.
* ORPHAN LIMIT (sel high): an output high alone for L ~ 0.6 UI falls and the other rises for about L (a
* doublet), then both reset; a partner edge during the doublet changes nothing. Both times are ramps of
* ring-biased currents (vbn) on MIMs plus a few gate delays.
* junction areas: as/ad = W x 0.29u, ps/pd = 2 x (W + 0.29u) for one finger
* ARM, A SIDE: aa = a delayed twice; armb_a low while aa high (D2 is armed at the one-shot, so this side
* has no mask; the devices stand where the b side has its mask, so both sides load and delay alike)
Xia1n ai1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xia1p ai1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xia2n aa ai1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xia2p aa ai1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xina1 armb_a aa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; set window: three stages after a falls
Xina2 armb_a vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xina3 armb_a aa ina_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xina4 ina_s vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* SET, A SIDE: a outer, arm next to the latch node
Xsa1 sa_s a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.45p ad=1.16p ps=12.9u pd=9.16u  ; one stage a to up
Xsa2 up armb_a sa_s vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.16p ad=1.45p ps=9.16u pd=12.9u
* RESET, A SIDE: clear, internal reset and the doublet end each overpower the set stack
Xca up clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; pfd_rst only: held for core cycles
Xra up rsi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xea up trb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u  ; doublet end
Xfta up tra_u vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  ; lone up off at the trip itself
Xfua up qu vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=0.87p ad=0.58p ps=7.16u pd=4.58u  ; doublet after a lone up: up off
Xfda up fdb fda_s vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u  ; doublet after a lone dn: up on
Xfea fda_s trb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u  ; off at the doublet's end
* LATCH, A SIDE: forward inverter drives the pump, weak feedback holds up
Xfan upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; pump's upb TG gates
Xfap upb up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xkan up upb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; weak: the set stack flips it
Xkap up upb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* ARM, B SIDE
Xib1n bi1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xib1p bi1 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xib2n bb bi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xib2p bb bi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xinb1 armb_b bb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xinb2 armb_b maskb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xinb3 armb_b bb inb_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xinb4 inb_s maskb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* SET, B SIDE
Xsb1 sb_s b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.45p ad=1.16p ps=12.9u pd=9.16u
Xsb2 dn armb_b sb_s vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.16p ad=1.45p ps=9.16u pd=12.9u
* RESET, B SIDE
Xcb dn clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xrb dn rsi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xeb dn trb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xftb dn tra_d vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xfdb dn qd vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=0.87p ad=0.58p ps=7.16u pd=4.58u
Xfub dn fub fub_s vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u
Xfeb fub_s trb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u
* LATCH, B SIDE
Xfbn dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xfbp dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xkbn dn dnb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xkbp dn dnb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* INTERNAL RESET: up and dn both on, and no doublet (qbu, qbd high): both on for ~100 ps with the latch's own fall
Xrnp1 rn up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnp2 rn dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnp3 rn qbu vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xrnp4 rn qbd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xrnn1 rn up rn_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xrnn2 rn_s dn rn_t vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xrnn3 rn_t qbu rn_v vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u  ; settled long before any pair
Xrnn4 rn_v qbd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xrd3n rsi rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.290p ad=0.290p ps=2.58u pd=2.58u  ; drives two reset gates
Xrd3p rsi rn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u

* LIMIT TIMERS, one a side: ca_u ramps down from vdd while up is high and dn low, on four ring tail units
* (1u/1u on vbn) into a MIM; it is restored while up is low or dn high, and held up while the other side's
* doublet runs (qbd low) or in REF (sel low), against the starved stack. tra_u rises when ca_u falls through
* 0.4-0.55 V (ss to ff) and takes the lone output down at once (Xfta); the latch below holds it down and starts
* the doublet. The trip is the detector's decision: a partner that comes later finds the doublet running, so the
* trip, not L, bounds the linear range. With the trip two gates (su, qu) ahead of the force, L 0.58 UI at tt left
* the trip at 0.33 UI and pairs 0.22 UI apart already pumped the wrong way (pfd bench, sign range 0.25 UI). Up's
* restore is weak and slow, so tra_u stays high until the latch has set. The ramp starts on up itself:
* one shared ramp behind a complex gate of up, dn, sel and the doublet state took 158 ps at ss and 84 ps at ff
* to start, most of the spread of L over the corners. Here the ramp falls at the same rate at ss and ff (2.7
* mV/ps with 2.8u MIMs), but the skewed trip inverter trips at 0.34 V at ss against 0.52 V at ff (pfd bench's
* sweep deck, probed), so with the MIM sized for a trip near 0.5 UI at ff, L runs long at ss
Xtup1 ca_u up vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  ; restore: up low, slowly
Xtup2 ca_u dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; or dn high (3u, to end the trip within a pair's reset, cost monotonic range at ss)
Xtup3 ca_u qbd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; held: dn's doublet
Xtup4 ca_u sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; held: REF
Xtun1 ca_u up tu_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtun2 tu_s dnb tu_t vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtus tu_t vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCAU ca_u vss cap_cmim w=3u l=3u
Xtau1p tra_u ca_u vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; skewed: a fast rise once tripped
Xtau1n tra_u ca_u vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xtdp1 ca_d dn vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xtdp2 ca_d upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xtdp3 ca_d qbu vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xtdp4 ca_d sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xtdn1 ca_d dn td_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtdn2 td_s upb td_t vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtds td_t vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCAD ca_d vss cap_cmim w=3u l=3u
Xtad1p tra_d ca_d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtad1n tra_d ca_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* DOUBLET LATCHES: qu set when ca_u trips (up the lone output), qd when ca_d trips; each blocks the other's set,
* so the output that the doublet turns on cannot start the second; both reset at the doublet's end (endn low).
* su = nand(tra_u, qbd, dnb): a trip with the partner already up starts no doublet. With su = nand(tra_u, qbd)
* a pair 0.4 UI apart ran both the internal reset (114 ps after the partner at ss) and the doublet, which drove
* the partner's output on again: that pair pumped the wrong way, as hard as a pair (pfd bench, every corner).
* The lone output's fall does not wait for this gate (Xfta, Xftb), so the third input costs L nothing. Left open:
* upb lags up by about 100 ps at ss, and the 1u restore leaves ca_u below the trip's threshold after a pair near
* the trip, so when upb rises again a late doublet can still run (pfd bench: wrong sign from +0.35 UI at ss); and
* the direct cut does not wait for the partner, so a partner just before the trip loses the pair's reset
* (A set stack straight on the latch node, with a weak keeper, was tried to save a gate: its heavy node made L
* 40 ps longer and the doublet's end loop misfired; bench notes in doc/design_notes.rst)
Xsup1 su tra_u vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsup3 su qbd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsup4 su dnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsun1 su tra_u su_s vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsun3 su_s qbd su_t vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsun4 su_t dnb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsdp1 sd tra_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsdp3 sd qbu vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsdp4 sd upb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsdn1 sd tra_d sd_s vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsdn3 sd_s qbu sd_t vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsdn4 sd_t upb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
* qu = nand(su, qbu), qbu = nand(endn, qu); the same for qd
Xqup1 qu su vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xqup2 qu qbu vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xqun1 qu su qu_s vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqun2 qu_s qbu vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqbup1 qbu endn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqbup2 qbu qu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqbun1 qbu qu qbu_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xqbun2 qbu_s endn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xqdp1 qd sd vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xqdp2 qd qbd vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xqdn1 qd sd qd_s vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqdn2 qd_s qbd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqbdp1 qbd endn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqbdp2 qbd qd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xqbdn1 qbd qd qbd_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xqbdn2 qbd_s endn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u

* FORCE DRIVERS: the doublet's rising output follows qd (qu) through one inverter of its own, as the lone
* output's fall follows it through Xfdb (Xfua). Gated from qbd, behind the latch's NAND and its loads, the rising
* output took 100 ps and the pump, cut off from both sides meanwhile, then overshot to 36 uA. An 8u force stack
* rose as fast as a set but its junctions on up and dn slowed the pump's edges: orphans then netted 32-37 % of
* Icp L and the zero sat at 50 ps at ss, against 5-16 % and 42 ps with the 4u stacks (pfd bench)
Xfdip fdb qd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xfdin fdb qd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xfuip fub qu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xfuin fub qu vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* DOUBLET TIMER: built as the limit timers are, so the doublet's width follows L over the corners: en2 =
* nand(fub, fdb) starts cb's ramp, the same switch, current and trip inverter, and two inverters after the trip
* stand for the gates before the doublet's output rises. trb2 ends the doublet: it resets up and dn and cuts
* the force stacks; endn resets the latches. cb's MIM is smaller than ca's, as the doublet's gates after qd (en2,
* the trip, trbn, trb2) take longer than the lone output's fall after its trip. With the ramp switched by qu
* and qd directly and the end straight from the trip, the doublet held 0.73 UI at every corner while L went
* 0.70 / 0.78 / 0.89 UI (ff / tt / ss)
Xe2p1 en2 fub vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  ; en2 = nand(fub, fdb)
Xe2p2 en2 fdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xe2n1 en2 fub e2_s vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xe2n2 e2_s fdb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xtbp cb en2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xtbn cb en2 tbs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xtbs tbs vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCB cb vss cap_cmim w=1.8u l=1.8u
Xtbi1p trb cb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; skewed as the limit timers'
Xtbi1n trb cb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xtbi2p endn trb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xtbi2n endn trb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xtbi3p trbn trb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xtbi3n trbn trb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xtbi4p trb2 trbn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=0.87p ad=1.74p ps=7.16u pd=13.2u  ; drives both force stacks' gates
Xtbi4n trb2 trbn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

Cw1 up vss 2f  ; wire
Cw2 dn vss 2f  ; wire
Cw3 clr vss 2f  ; wire
Cw4 maskb vss 2f  ; wire
Cw5 vbn vss 2f  ; wire
.ends pfd
