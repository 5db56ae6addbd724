.subckt pfd a b maskb clr up upb dn dnb vdd vss
* nine-NAND falling-edge PFD; per side (A shown): n1 = NAND(a, n4), n2 = NAND(n1, n3),
* n3 = NAND(clr, n2, rst, maskb), n4 = NAND(n1, n2, rst); rst = NAND(up, dn) is the ninth
* armed: a high, n1 0, n2 1, n3 0; a falls: n1 1, set; reset or clear: n3 1, n2 0, done until a rises
* clr (per-UI clear) and maskb are active low: a side cleared or masked goes to done and never pumps
* up = NOR(a, n3o), one gate from the edge; n3o is n3's output copy, so the latch loop stays light
* junction areas: as/ad = W x 0.29u, ps/pd = 2 x (W + 0.29u) for one finger; two fingers share the drain
* SIDE A (UP)
Xa1pa a1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; n1: a falling sets it, light load
Xa1pb a1 a4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xa1na a1 a a1s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa1nb a1s a4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa4p1 a4 a1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  ; n4: holds n1 while set; not timed
Xa4p2 a4 a2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xa4pt a4 rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xa4na a4 a1 a4s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa4nb a4s1 a2 a4s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa4nc a4s2 rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xa2pa a2 a1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xa2pb a2 a3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xa2na a2 a3 a2s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; n2: n3 rising on top, timed
Xa2nb a2s a1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xa3p0 a3 clr vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; n3: latch node; clr on top of the stack, so a release re-arms fast
Xa3p1 a3 a2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xa3p2 a3 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xa3p3 a3 maskb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xa3n0 a3 clr a3s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xa3n1 a3s0 a2 a3s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xa3n2 a3s1 rst a3s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xa3n3 a3s2 maskb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xa5p0 a3o clr vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  ; n3o: copy of n3, wide pull-ups end UP fast
Xa5p1 a3o a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xa5p2 a3o rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xa5p3 a3o maskb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xa5n0 a3o clr a5s0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xa5n1 a5s0 a2 a5s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xa5n2 a5s1 rst a5s2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xa5n3 a5s2 maskb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xaop3 aos a3o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=7.16u pd=3.58u  ; up = NOR(a, n3o): n3o is low while armed
Xaopa up a aos vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u  ; a next to the output: timed
Xaona up a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xaon3 up a3o vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; ends UP at reset or clear
Xabp upb up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; upb one stage after up, as dnb after dn
Xabn upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* SIDE B (DN), sized as A
Xb1pa b1 b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xb1pb b1 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xb1na b1 b b1s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb1nb b1s b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb4p1 b4 b1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xb4p2 b4 b2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xb4pt b4 rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xb4na b4 b1 b4s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb4nb b4s1 b2 b4s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb4nc b4s2 rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xb2pa b2 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xb2pb b2 b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xb2na b2 b3 b2s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb2nb b2s b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb3p0 b3 clr vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb3p1 b3 b2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb3p2 b3 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb3p3 b3 maskb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb3n0 b3 clr b3s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xb3n1 b3s0 b2 b3s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xb3n2 b3s1 rst b3s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xb3n3 b3s2 maskb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xb5p0 b3o clr vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xb5p1 b3o b2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xb5p2 b3o rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xb5p3 b3o maskb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xb5n0 b3o clr b5s0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb5n1 b5s0 b2 b5s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb5n2 b5s1 rst b5s2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xb5n3 b5s2 maskb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xbop3 bos b3o vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=7.16u pd=3.58u
Xbopa dn b bos vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=5.16u pd=2.58u
Xbona dn b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xbon3 dn b3o vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xbbp dnb dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xbbn dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* RESET
Xrp0 rst up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; rst = NAND(up, dn), both set
Xrp1 rst dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xrn0 rst up rs1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xrn1 rs1 dn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* WIRES
Cw1 rst vss 2f  ; wire
Cw2 clr vss 3f  ; wire
Cw3 up vss 2f  ; wire
Cw4 dn vss 2f  ; wire
.ends pfd
