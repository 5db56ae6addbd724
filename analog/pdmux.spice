.subckt pdmux ref c0b d2 d1 mask sel pfd_rst pa pb pmaskb pclr vdd vss
* sel=0: REF against the C0 copy, no mask; sel=1: D2 against D1, D1 masked; pclr = pfd_rst in both modes
* junction areas: as/ad = W x 0.29u, ps/pd = 2 x (W + 0.29u) for one finger
Xsin selb sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; fans out to both paths
Xsip selb sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* PATH A: pa = sel ? d2 : ref, two NAND2 stages, the timed input next to the output
Xxap1 xa ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xxap2 xa selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xxan1 xa ref xa_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xxan2 xa_s1 selb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xyap1 ya d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; d2 falling: ya rises
Xyap2 ya sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xyan1 ya d2 ya_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xyan2 ya_s1 sel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xzap1 pa xa vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xzap2 pa ya vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xzan1 pa ya za_s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=8.58u pd=4.29u  ; pa falls: timed, into the PFD's 8u set PMOS
Xzan2 za_s1 xa vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=4.29u pd=8.58u
* PATH B: identical to A
Xxbp1 xb c0b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xxbp2 xb selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xxbn1 xb c0b xb_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xxbn2 xb_s1 selb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xybp1 yb d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xybp2 yb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xybn1 yb d1 yb_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xybn2 yb_s1 sel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xzbp1 pb xb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xzbp2 pb yb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xzbn1 pb yb zb_s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=8.58u pd=4.29u
Xzbn2 zb_s1 xb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.58p ad=1.16p ps=4.29u pd=8.58u
* MASK: pmaskb = not (sel and mask), disarms the PFD's D1 input
Xmap1 pmaskb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xmap2 pmaskb mask vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xman1 pmaskb mask ma_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xman2 ma_s1 sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* CLEAR: pclr = pfd_rst through two inverters; no clock-timed clear, so nothing here can cut a pair
Xrbn rstb pfd_rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xrbp rstb pfd_rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xcln pclr rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; two 1u clear NMOS in the PFD
Xclp pclr rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Cw1 mask vss 3f  ; wire
Cw2 selb vss 3f  ; wire
Cw3 pa vss 2f  ; wire
Cw4 pb vss 2f  ; wire
Cw5 pclr vss 2f  ; wire
.ends pdmux
