.subckt sampler inp inn clk q qb vdd vss
* StrongARM: evaluates while clk high, precharges while low
* lp falls when inp > inn, ln falls when inn > inp
Xtail t   clk vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1 as=2.65p ad=1.9p ps=17.1u pd=11.5u $ pulls t down within 30 ps of the clock edge
Xinp  dp  inp t   vss sg13_lv_nmos w=16u l=0.25u ng=4 m=1 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ W*L 4 um2: pair adds 2.8 mV rms
Xinn  dn  inn t   vss sg13_lv_nmos w=16u l=0.25u ng=4 m=1 as=4.24p ad=3.04p ps=26.1u pd=17.5u
Xlnp  lp  ln  dp  vss sg13_lv_nmos w=8u l=0.25u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ its offset reaches the input at 0.75: W*L 2 um2
Xlnn  ln  lp  dn  vss sg13_lv_nmos w=8u l=0.25u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u
Xlpp  lp  ln  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ restores the losing side, offset weight 0.3
Xlpn  ln  lp  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xrlp  lp  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 ns to precharge, small clock load
Xrln  ln  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrdp  dp  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears integration nodes, no memory
Xrdn  dn  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* two inverters a side: lp and ln see only inverter inputs, a load that does not
* depend on the held state (a latch gate on lp gave 2.3 mV of anti-hysteresis)
Xi1pp lpb lp  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong rise of lpb
Xi1pn lpb lp  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1np lnb ln  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xi1nn lnb ln  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2pp s   lpb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xi2pn s   lpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ strong fall of s
Xi2np r   lnb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xi2nn r   lnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* NAND SR latch q = NAND(s, qb), qb = NAND(r, q): strong set PMOS, weak hold devices,
* and a reset NMOS on each output from the other side's first inverter, so q and qb switch together
Xqp1  q   s   vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ set: 12 fF lane load in 40 ps
Xqp2  q   qb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold only, loses to Xqr
Xqn2  q   qb  xq  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold only
Xqn1  xq  s   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqr   q   lnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ reset, one stage earlier than the set
Xbp1  qb  r   vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xbp2  qb  q   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbn2  qb  q   xb  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbn1  xb  r   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbr   qb  lpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cwlp  lp  vss 1f $ wire
Cwln  ln  vss 1f $ wire
Cwck  clk vss 2f $ wire
.ends sampler
