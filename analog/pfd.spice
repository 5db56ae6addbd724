.subckt pfd a b maskb clr up upb dn dnb vdd vss
* a falling sets up, b falling sets dn, both set or clr resets both; each edge sets its latch node
* through a two-PMOS stack, one stage; the arm PMOS conducts only while the input was high a few
* gate delays ago and maskb is high: an edge is seen once, a masked edge never, a level never
* junction areas: as/ad = W x 0.29u, ps/pd = 2 x (W + 0.29u) for one finger
* ARM, A SIDE: aa = a delayed twice; armb_a low while aa high and unmasked
Xia1n ai1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xia1p ai1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xia2n aa ai1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xia2p aa ai1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xina1 armb_a aa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; set window: three stages after a falls
Xina2 armb_a maskb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xina3 armb_a aa ina_s vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xina4 ina_s maskb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* SET, A SIDE: a outer, arm next to the latch node
Xsa1 sa_s a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.45p ad=1.16p ps=12.9u pd=9.16u  ; one stage a to up
Xsa2 up armb_a sa_s vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.16p ad=1.45p ps=9.16u pd=12.9u
* RESET, A SIDE: clear and internal reset each overpower the set stack
Xca up clr vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.435p ad=0.87p ps=3.29u pd=6.58u  ; takes the latch node below its trip point within one clear
Xra up rsi vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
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
Xcb dn clr vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.435p ad=0.87p ps=3.29u pd=6.58u
Xrb dn rsi vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* LATCH, B SIDE
Xfbn dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xfbp dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xkbn dn dnb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xkbp dn dnb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* INTERNAL RESET: up and dn: both on for ~100 ps with the latch's own fall
Xrnp1 rn up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnp2 rn dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnn1 rn up rn_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrnn2 rn_s dn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xrd3n rsi rn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; drives two reset gates
Xrd3p rsi rn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Cw1 up vss 2f  ; wire
Cw2 dn vss 2f  ; wire
Cw3 clr vss 2f  ; wire
Cw4 maskb vss 2f  ; wire
.ends pfd
