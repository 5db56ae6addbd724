.subckt retimer_dff d ck ckn q vdd vss
* static master-slave flip-flop, transmission gates, captures d on the rising edge of ck
Xi1p  dn  d   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ input buffer, about 2 fF on d
Xi1n  dn  d   vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xt1n  dn  ckn m   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master open while ck low
Xt1p  dn  ck  m   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2p  mb  m   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xi2n  mb  m   vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xi3p  mf  mb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ master feedback, minimum
Xi3n  mf  mb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xt2n  mf  ck  m   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ closes the master loop while ck high
Xt2p  mf  ckn m   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xt3n  mb  ck  s   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slave open while ck high
Xt3p  mb  ckn s   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi4p  sb  s   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xi4n  sb  s   vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xi5p  sf  sb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slave feedback, minimum
Xi5n  sf  sb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xt4n  sf  ckn s   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ closes the slave loop while ck low
Xt4p  sf  ck  s   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xi6p  q   sb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 5 fF and wire
Xi6n  q   sb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends retimer_dff

.subckt retimer q0 q1 q2 q3 q4 q5 q6 q7 c1b c3b c5b c7b rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 clk_byte vdd vss
* local clock pairs: one inverter input on each Cb line
Xa1p  ank c5b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 flops
Xa1n  ank c5b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xa2p  ack ank vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xa2n  ack ank vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb1p  bnk c1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 flops
Xb1n  bnk c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb2p  bck bnk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xb2n  bck bnk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xy1p  ynk c3b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 flops
Xy1n  ynk c3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xy2p  yck ynk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xy2n  yck ynk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwank ank vss 3f $ wire
Cwack ack vss 3f $ wire
Cwbnk bnk vss 3f $ wire
Cwbck bck vss 3f $ wire
Cwynk ynk vss 5f $ wire
Cwyck yck vss 5f $ wire

* bits 0-3 on C5
Xf0 q0 ack ank h0 vdd vss retimer_dff
Xf1 q1 ack ank h1 vdd vss retimer_dff
Xf2 q2 ack ank h2 vdd vss retimer_dff
Xf3 q3 ack ank h3 vdd vss retimer_dff
* bits 4-7 on the next C1
Xf4 q4 bck bnk h4 vdd vss retimer_dff
Xf5 q5 bck bnk h5 vdd vss retimer_dff
Xf6 q6 bck bnk h6 vdd vss retimer_dff
Xf7 q7 bck bnk h7 vdd vss retimer_dff
Cwh0 h0 vss 2f $ wire
Cwh1 h1 vss 2f $ wire
Cwh2 h2 vss 2f $ wire
Cwh3 h3 vss 2f $ wire
Cwh4 h4 vss 2f $ wire
Cwh5 h5 vss 2f $ wire
Cwh6 h6 vss 2f $ wire
Cwh7 h7 vss 2f $ wire

* byte on the next C3
Xg0 h0 yck ynk rx0 vdd vss retimer_dff
Xg1 h1 yck ynk rx1 vdd vss retimer_dff
Xg2 h2 yck ynk rx2 vdd vss retimer_dff
Xg3 h3 yck ynk rx3 vdd vss retimer_dff
Xg4 h4 yck ynk rx4 vdd vss retimer_dff
Xg5 h5 yck ynk rx5 vdd vss retimer_dff
Xg6 h6 yck ynk rx6 vdd vss retimer_dff
Xg7 h7 yck ynk rx7 vdd vss retimer_dff

* clk_byte: C7 buffered, non-inverting, four UI after the byte changes
Xk1p  knk c7b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xk1n  knk c7b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xk2p  clk_byte knk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ logic clock input and route
Xk2n  clk_byte knk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwknk knk vss 1f $ wire
.ends retimer
