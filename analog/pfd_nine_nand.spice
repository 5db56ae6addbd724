.subckt pfd a b maskb clr sel vbn up upb dn dnb vdd vss
* NINE-NAND SEQUENTIAL PFD, falling edges: a falling sets up, b falling sets dn, both set or clr resets both.
* Per side (A shown): a1 = NAND(aa, upb), a2 = NAND(a1, a3), a3 = NAND(a2, rn, clrb), and the fourth gate is
* the output latch itself, up = not NAND(a1, a2, rn) built as a set stack and a pull-down; the ninth is
* rn = NAND(up or tra_u, dn or tra_d, qbu, qbd). States: armed (a2 high, a3 low), set (up high), done (a2 low, a3 high, held
* until a rises). a3 is the reset: it pulls the output down and holds it down through done.
* SET WINDOW: the output stays one stage from the edge, a two-PMOS stack (a outer, wa next to the latch node).
* wa = NAND3(aa, a2, maskb) is low only while a, delayed twice, is still high and the side is armed (and, on the
* b side, maskb is high), so the stack is open for about three gate delays after the edge and is shut before
* the reset can arrive (dn or up rising, rn, a3: three stages after the later edge), as the one-shot's set
* window. With the stack's arm gated from a3 itself the reset's pull-down came on before the arm PMOS went
* off and the two fought (reset 184 / 253 / 139 ps, pfd bench); here a3 finds the stack already shut.
* Re-arming after done takes a rising: aa rises, a1 falls, a2 rises, so an edge a UI later finds its side
* armed. An edge is seen once, a masked edge never, a level never.
* ORPHAN LIMIT (sel high): an output high alone for L ~ 0.6 UI falls and the other rises for about L (a
* doublet), then both reset; a partner edge during the doublet changes nothing. Both times are ramps of
* ring-biased currents (vbn) on MIMs plus a few gate delays. The doublet never enters done (qbu, qbd hold rn
* high). Done, in turn, holds the orphan limit off: a side's ramp is restored while it is done, and the
* doublet's set takes the partner's a2 (b2), so a pair that has reset starts no late doublet.
* junction areas: as/ad = W x 0.29u, ps/pd = 2 x (W + 0.29u) for one finger
* CLEAR: clr high holds both sides done (a3, b3 high), so up and dn stay low until clr falls and the input rises
Xclin clrb clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; held level (pfd_rst), not timed
Xclip clrb clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* ARM, A SIDE: aa = a delayed twice; wa = NAND3(aa, a2, vdd), the third device where the b side has its mask,
* so both sides load and delay alike
Xia1n ai1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xia1p ai1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xia2n aa ai1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xia2p aa ai1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xina1 wa aa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; window shuts: three stages after a falls
Xina2 wa vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xina5 wa a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; or done
Xina3 wa aa ina_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xina4 ina_s vdd ina_t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xina6 ina_t a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; a2 settles a UI before the edge
* STATE, A SIDE: a1, a2, a3
Xa1p1 a1 aa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; from aa: a carries the set stack alone (a1 on a cost 3 ps at tt)
Xa1p2 a1 upb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa1n1 a1 aa a1_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa1n2 a1_s upb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa2p1 a2 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; re-arm: a1 falling
Xa2p2 a2 a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa2n1 a2 a3 a2_s vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  ; done latches before rn returns
Xa2n2 a2_s a1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xa3p1 a3 rn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; the reset: rn falling, timed
Xa3p2 a3 a2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  ; holds done
Xa3p3 a3 clrb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xa3n1 a3 rn a3_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; re-arm only, not timed
Xa3n2 a3_s a2 a3_t vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa3n3 a3_t clrb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* SET, A SIDE: a outer, window next to the latch node
Xsa1 sa_s a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.45p ad=1.16p ps=12.9u pd=9.16u  ; one stage a to up
Xsa2 up wa sa_s vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.16p ad=1.45p ps=9.16u pd=12.9u
* RESET, A SIDE: a3 (reset, done, clear) and the doublet end each overpower the set stack
Xra up a3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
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

* ARM, B SIDE: wb = NAND3(bb, b2, maskb)
Xib1n bi1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xib1p bi1 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xib2n bb bi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xib2p bb bi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xinb1 wb bb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xinb2 wb maskb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xinb5 wb b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xinb3 wb bb inb_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xinb4 inb_s maskb inb_t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xinb6 inb_t b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* STATE, B SIDE: b1, b2, b3 (sized as A)
Xb1p1 b1 bb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb1p2 b1 dnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb1n1 b1 bb b1_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb1n2 b1_s dnb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb2p1 b2 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb2p2 b2 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb2n1 b2 b3 b2_s vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xb2n2 b2_s b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xb3p1 b3 rn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb3p2 b3 b2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xb3p3 b3 clrb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xb3n1 b3 rn b3_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb3n2 b3_s b2 b3_t vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb3n3 b3_t clrb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* SET, B SIDE: b outer, window next to the latch node
Xsb1 sb_s b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.45p ad=1.16p ps=12.9u pd=9.16u
Xsb2 dn wb sb_s vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.16p ad=1.45p ps=9.16u pd=12.9u
* RESET, B SIDE
Xrb dn b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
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

* NINTH GATE: rn = NAND(up or tra_u, dn or tra_d, qbu, qbd): both set and no doublet running (qbu, qbd high);
* it drives a3 and b3 directly, so the reset is dn or up, rn, a3: as many stages as the one-stage set PFD's rn,
* rsi. A trip counts as its output still set: when a lone output's trip cuts it just as the partner has risen,
* rn stays low and the pair's reset completes (done on both sides) instead of ending as a runt that left the
* partner running alone into its own orphan. In the pfd bench's sweep deck at ss, pair at -0.40 UI: without the
* trip inputs rn was a 71 ps runt that never raised a3, and dn ran on into its own doublet; with them rn fell
* 38 ps before the trip, a3 and b3 rose, both outputs fell and done held. Pull-ups in series pairs, the
* complement of the pull-down
Xrnp1 rn up rnp_u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnp5 rnp_u tra_u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnp2 rn dn rnp_d vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnp6 rnp_d tra_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnp3 rn qbu vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xrnp4 rn qbd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xrnn1 rn up rn_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xrnn5 rn tra_u rn_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; trips: no load on the pump's nets; at 2u (1u PMOS, 1u restore) L was 0.704 UI at tt, at 1u 0.670
Xrnn2 rn_s dn rn_t vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.580p ad=0.580p ps=4.58u pd=4.58u
Xrnn6 rn_s tra_d rn_t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xrnn3 rn_t qbu rn_v vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.58p ad=0.87p ps=4.58u pd=7.16u  ; settled long before any pair: wide at no cost to up or dn
Xrnn4 rn_v qbd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.87p ad=0.58p ps=7.16u pd=4.58u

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
Xtup5 ca_u a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; restored while the side is done: no late trip after a pair
Xtun1 ca_u up tu_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtun2 tu_s dnb tu_t vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtus tu_t vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCAU ca_u vss cap_cmim w=2.9u l=2.9u  ; 3u gave L 0.670 UI at tt with rn and the restore on the ramp
Xtau1p tra_u ca_u vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; skewed: a fast rise once tripped
Xtau1n tra_u ca_u vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xtdp1 ca_d dn vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xtdp2 ca_d upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xtdp3 ca_d qbu vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xtdp4 ca_d sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xtdp5 ca_d b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xtdn1 ca_d dn td_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtdn2 td_s upb td_t vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtds td_t vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCAD ca_d vss cap_cmim w=2.9u l=2.9u
Xtad1p tra_d ca_d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtad1n tra_d ca_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* DOUBLET LATCHES: qu set when ca_u trips (up the lone output), qd when ca_d trips; each blocks the other's set,
* so the output that the doublet turns on cannot start the second; both reset at the doublet's end (endn low).
* su = nand(tra_u, qbd, dnb, b2): a trip with the partner already up, or with the partner's side done after a
* pair's reset, starts no doublet. With su = nand(tra_u, qbd) a pair 0.4 UI apart ran both the internal reset
* and the doublet, which drove the partner's output on again: that pair pumped the wrong way, as hard as a pair
* (pfd bench, every corner). With dnb alone, upb (100 ps behind up at ss) rose again after the reset while the
* trip was still high, and a late doublet ran (wrong sign from +0.35 UI at ss); the done state (b2 low) comes
* one stage after b3, before dnb rises, and holds through the partner's low input. The lone output's fall does
* not wait for this gate (Xfta, Xftb), so the extra inputs cost L nothing; a partner that rises just before the
* trip now finishes the pair's reset through rn's trip inputs.
* (A set stack straight on the latch node, with a weak keeper, was tried to save a gate: its heavy node made L
* 40 ps longer and the doublet's end loop misfired; bench notes in doc/design_notes.rst)
Xsup1 su tra_u vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsup3 su qbd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsup4 su dnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsup5 su b2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  ; partner done: no doublet
Xsun1 su tra_u su_s vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsun3 su_s qbd su_t vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsun4 su_t dnb su_v vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsun5 su_v b2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsdp1 sd tra_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsdp3 sd qbu vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsdp4 sd upb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsdp5 sd a2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xsdn1 sd tra_d sd_s vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsdn3 sd_s qbu sd_t vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsdn4 sd_t upb sd_v vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
Xsdn5 sd_v a2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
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
XCB cb vss cap_cmim w=1.9u l=1.9u  ; 1.8u left orphans at 11.2 / 17.0 / 17.6 % here: the lone output sits at 1.13 V, not 1.06 V (pfd bench, tt)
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
