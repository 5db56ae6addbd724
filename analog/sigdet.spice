.subckt sigdet_half inp inn vrp vrn clk q vdd vss
* StrongARM with a second input pair: dp carries inp and vrn, dn carries inn and vrp, so lp falls and q rises
* when (inp - inn) > (vrp - vrn); evaluates while clk is high, precharges while low
Xtail t   clk vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ on the local clock, not the clkbuf: t falls 10 ps sooner than with 10 um
Xinp  dp  inp t   vss sg13_lv_nmos w=8u l=0.25u ng=2 m=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ half the data sampler's pair: both halves load the CTLE as one sampler
Xinn  dn  inn t   vss sg13_lv_nmos w=8u l=0.25u ng=2 m=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xrfn  dp  vrn t   vss sg13_lv_nmos w=8u l=0.25u ng=2 m=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ equal to the input pair, so the threshold follows vrp - vrn
Xrfp  dn  vrp t   vss sg13_lv_nmos w=8u l=0.25u ng=2 m=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xlnp  lp  ln  dp  vss sg13_lv_nmos w=8u l=0.25u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as the data sampler's: W*L 2 um2
Xlnn  ln  lp  dn  vss sg13_lv_nmos w=8u l=0.25u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u
Xlpp  lp  ln  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ restores the losing side
Xlpn  ln  lp  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xrlp  lp  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um left lp, ln 5 mV apart at the next strobe: 11 mV of hysteresis at ss
Xrln  ln  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrdp  dp  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the integration nodes; 1 um gained nothing
Xrdn  dn  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* two inverters a side, as in the data sampler: lp and ln see inverter inputs only
Xi1pp lpb lp  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong rise of lpb
Xi1pn lpb lp  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1np lnb ln  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xi1nn lnb ln  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi2pp s   lpb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xi2pn s   lpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ strong fall of s
Xi2np r   lnb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xi2nn r   lnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* NAND SR latch q = NAND(s, qb), qb = NAND(r, q): holds the decision until the next strobe
Xqp1  q   s   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ set: a logic input and wire, 5 fF
Xqp2  q   qb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold only, loses to Xqr
Xqn2  q   qb  xq  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold only
Xqn1  xq  s   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqr   q   lnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, one stage earlier than the set
Xbp1  qb  r   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xbp2  qb  q   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbn2  qb  q   xb  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbn1  xb  r   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbr   qb  lpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwt   t   vss 1f $ wire
Cwdp  dp  vss 0.5f $ wire
Cwdn  dn  vss 0.5f $ wire
Cwlp  lp  vss 1f $ wire
Cwln  ln  vss 1f $ wire
Cwlpb lpb vss 1f $ wire
Cwlnb lnb vss 1f $ wire
Cws   s   vss 1f $ wire
Cwr   r   vss 1f $ wire
Cwqb  qb  vss 1f $ wire
Cwxq  xq  vss 0.3f $ wire
Cwxb  xb  vss 0.3f $ wire
Cwck  clk vss 2f $ wire
.ends sigdet_half

.subckt sigdet inp inn clk hit_p hit_n vdd vss
* hit_p: (inp - inn) > vth; hit_n: (inn - inp) > vth, vth about 1.15 (vrp - vrn); both on one strobe
Xhp inp inn vrp vrn cki hit_p vdd vss sigdet_half
Xhn inn inp vrp vrn cki hit_n vdd vss sigdet_half

* LOCAL CLOCK
* A clkbuf is sized for 15 fF: both 10 um tails on it gave a 280 ps edge (10-90 %) at ss. This pair leaves
* the clkbuf 9.7 fF (92 ps edge at ss): the first stage trips low on its rise, the second drives the tails' rise
* hard; precharge (clk falling) has 2 ns.
Xb1p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 to 4: trips low
Xb1n ckb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xb2p cki ckd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ two 16 um tails and eight precharge gates, about 70 fF; 24 um gained nothing
Xb2n cki ckd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 um started the precharge 0.8 ns after clk fell
Cwckb ckb vss 1f $ wire
* The clkbuf and this stage decide about 100 ps ahead of the eye centre at tt when Co3 strobes a locked lane
* (140 ps at ff, 50 ps at ss). Two inverters move the decision about 100 ps later. An rppd on the second
* stage's gates did it with less corner spread, but with it the threshold spread over mismatch to 30-96 mV;
* with the inverters the ten samples stay within 54-78 mV.
Xd1p ckc ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd1n ckc ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xd2p ckd ckc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the second stage's 30 fF
Xd2n ckd ckc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwckc ckc vss 1f $ wire
Cwckd ckd vss 1f $ wire
Cwcki cki vss 4f $ wire to both halves

* REFERENCES
* The threshold moves 0.7 %/mV with the reference pair's common mode against the input's, and the CTLE output's
* common mode is 0.71 / 0.86 / 0.96 V at ss / tt / ff, so the ladder hangs on the input's common mode: vc is tied
* to inp and inn through XSp, XSn, and vrp - vrn = c (vdd - vc) + c vc = c vdd, c = R2/(R1+R2) = R3/(R3+R4)
XR1 vdd vrp vss rppd w=0.5u l=336.85u           ; 171 kohm
XR2 vrp vc  vss rppd w=0.5u l=15.45u            ; 8.0 kohm, c = 0.0446: vrp - vrn 53 mV at tt
XR3 vc  vrn vss rppd w=0.5u l=35.1u             ; 18.0 kohm, c = 0.0442
XR4 vrn vss vss rppd w=0.5u l=764.4u            ; 388 kohm: vc alone at 0.69 vdd, 2 uA, 124 kohm seen from vc
XSp inp vc  vss rppd w=0.5u l=48u               ; 24.5 kohm, a tenth of the ladder's: vc within 8 mV of the input CM
XSn inn vc  vss rppd w=0.5u l=48u               ; 49 kohm across the CTLE's 660 ohm: 1.3 % of its gain
XCp vrp vdd cap_cmim w=26u l=26u                ; 1 pF to vdd: holds the references through the kickback, and
XCn vrn vdd cap_cmim w=26u l=26u                ; they follow the supply ripple as the CTLE's output does
Cwvp vrp vss 3f                                 ; wire to both halves
Cwvn vrn vss 3f                                 ; wire
Cwvc vc  vss 2f                                 ; wire
.ends sigdet
