* junction areas: as/ad = W x 0.29u, ps/pd = 2 x (W + 0.29u) for one finger; two-finger devices say so

.subckt reser_inv a y vdd vss wp=0.6u wn=0.3u l=0.13u
Xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends reser_inv

* a is the timing input: inner PMOS, so y rises without charging the stack node
.subckt reser_nor2 a b y vdd vss wp=1.6u wn=0.5u
Xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xpa y a m vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends reser_nor2

* a is the timing input: top NMOS, the stack node below it already low
.subckt reser_nand2 a b y vdd vss wp=0.3u wn=0.4u
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xna y a m vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
Xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends reser_nand2

* a on top of the stack
.subckt reser_nand4 a b c d y vdd vss wp=0.3u wn=0.6u
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
Xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
Xnc m2 c m3 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
Xnd m3 d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends reser_nand4

* clocked inverter: data outer, enable next to the bus so a closed driver shows the bus only its enable drains
* two fingers, shared drain: ad = W/2 x 0.29u, as = W x 0.29u
* NMOS stack 2u: ~100 ps into the ~60 fF bus; PMOS 2.4u, rising edges are not timed by the PFD
.subckt reser_tri dp dn en enb y vdd vss wp=2.4u
Xpd mp dp vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=2 ad={wp*0.145u} as={wp*0.29u} pd={wp/2+0.58u} ps={wp+1.16u}
Xpe y enb mp vdd sg13_lv_pmos w={wp} l=0.13u ng=2 ad={wp*0.145u} as={wp*0.29u} pd={wp/2+0.58u} ps={wp+1.16u}
Xne y en mn vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u
Xnd mn dn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u
.ends reser_tri

* bus holder, feedback long and narrow so one driver stack flips it
.subckt reser_keep y vdd vss
Xs y yb vdd vss reser_inv wp=0.3u wn=0.15u
Xf yb y vdd vss reser_inv wp=0.15u wn=0.15u l=1u $ ~1/20 of a driver stack
.ends reser_keep

* window-clock delay t_wd: converter output copy, sampler clock load, limiter share
* db opens a window, s (one stage earlier) closes the one before: X5 sets the break-before-make gap,
* and the trim stage X3 lengthens t_wd without shortening the windows
.subckt reser_twd c d db s vdd vss
X1 c c1 vdd vss reser_inv wp=1u wn=0.5u $ converter output stage copy
X2 c1 d vdd vss reser_inv wp=1u wn=0.5u $ converter output stage copy
Xld vss d vss vss sg13_lv_nmos w=1.7u l=0.5u ng=1 ad=0.493p as=0.493p pd=3.98u ps=3.98u $ sampler clock load, ~10 fF gate
* t_wd trim: a long-L stage, slow at ss as D2's limiter, converter and one-shot are. With the lane's 1 UI clock
* shift, 200-bit lane runs held the sampling phase near -0.2 UI (tt), 0 (ss) and -0.5 UI (ff, bit errors) with
* 1.4u, and -0.03 UI (tt) and -0.3 UI (ff) with 1.2u, where the loop ran away at ss and the mask, which starts
* before this stage, missed D2 0.35 UI early at ff (pfd bench); 1.4u keeps the mask on D1's edge at all corners
X3 d s3 vdd vss reser_inv wp=0.4u wn=0.2u l=1.4u
X4 s3 s vdd vss reser_inv wp=0.6u wn=0.3u
* sized like the converter output that feeds the D2 copy: same edge at both window gates
X5 s db vdd vss reser_inv wp=1u wn=0.5u
Cwd d vss 3f $ wire
Cwdb db vss 3f $ wire
.ends reser_twd

.subckt reser q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 co0 co1 co2 co3 co4 co5 co6 co7 d2c d1 d2 mask clr vdd vss

* delayed window clocks
Xtc0 c0 cd0 cdb0 cs0 vdd vss reser_twd
Xtc1 c1 cd1 cdb1 cs1 vdd vss reser_twd
Xtc2 c2 cd2 cdb2 cs2 vdd vss reser_twd
Xtc3 c3 cd3 cdb3 cs3 vdd vss reser_twd
Xtc4 c4 cd4 cdb4 cs4 vdd vss reser_twd
Xtc5 c5 cd5 cdb5 cs5 vdd vss reser_twd
Xtc6 c6 cd6 cdb6 cs6 vdd vss reser_twd
Xtc7 c7 cd7 cdb7 cs7 vdd vss reser_twd
* odd chains: odb opens the clear gates; os unused
Xto0 co0 od0 odb0 os0 vdd vss reser_twd
Xto1 co1 od1 odb1 os1 vdd vss reser_twd
Xto2 co2 od2 odb2 os2 vdd vss reser_twd
Xto3 co3 od3 odb3 os3 vdd vss reser_twd
Xto4 co4 od4 odb4 os4 vdd vss reser_twd
Xto5 co5 od5 odb5 os5 vdd vss reser_twd
Xto6 co6 od6 odb6 os6 vdd vss reser_twd
Xto7 co7 od7 odb7 os7 vdd vss reser_twd


* windows W(i) = C(i+1)d AND NOT C(i+2)d; opens on cdb(i+1) falling, closes on cs(i+2) rising
Xw0 cdb1 cs2 w0 vdd vss reser_nor2
Xw1 cdb2 cs3 w1 vdd vss reser_nor2
Xw2 cdb3 cs4 w2 vdd vss reser_nor2
Xw3 cdb4 cs5 w3 vdd vss reser_nor2
Xw4 cdb5 cs6 w4 vdd vss reser_nor2
Xw5 cdb6 cs7 w5 vdd vss reser_nor2
Xw6 cdb7 cs0 w6 vdd vss reser_nor2
Xw7 cdb0 cs1 w7 vdd vss reser_nor2
* fast rise closes the PMOS early; gate area = copy driver's PMOS enable
Xwb0 w0 wb0 vdd vss reser_inv wp=1.8u wn=0.6u
Xwb1 w1 wb1 vdd vss reser_inv wp=1.8u wn=0.6u
Xwb2 w2 wb2 vdd vss reser_inv wp=1.8u wn=0.6u
Xwb3 w3 wb3 vdd vss reser_inv wp=1.8u wn=0.6u
Xwb4 w4 wb4 vdd vss reser_inv wp=1.8u wn=0.6u
Xwb5 w5 wb5 vdd vss reser_inv wp=1.8u wn=0.6u
Xwb6 w6 wb6 vdd vss reser_inv wp=1.8u wn=0.6u
Xwb7 w7 wb7 vdd vss reser_inv wp=1.8u wn=0.6u

* bit inverters: qb to the driver, q and qb to the masks
Xqb0 q0 qb0 vdd vss reser_inv wp=1u wn=0.5u
Xqb1 q1 qb1 vdd vss reser_inv wp=1u wn=0.5u
Xqb2 q2 qb2 vdd vss reser_inv wp=1u wn=0.5u
Xqb3 q3 qb3 vdd vss reser_inv wp=1u wn=0.5u
Xqb4 q4 qb4 vdd vss reser_inv wp=1u wn=0.5u
Xqb5 q5 qb5 vdd vss reser_inv wp=1u wn=0.5u
Xqb6 q6 qb6 vdd vss reser_inv wp=1u wn=0.5u
Xqb7 q7 qb7 vdd vss reser_inv wp=1u wn=0.5u

* D1 bus
Xdr0 qb0 qb0 w0 wb0 d1 vdd vss reser_tri
Xdr1 qb1 qb1 w1 wb1 d1 vdd vss reser_tri
Xdr2 qb2 qb2 w2 wb2 d1 vdd vss reser_tri
Xdr3 qb3 qb3 w3 wb3 d1 vdd vss reser_tri
Xdr4 qb4 qb4 w4 wb4 d1 vdd vss reser_tri
Xdr5 qb5 qb5 w5 wb5 d1 vdd vss reser_tri
Xdr6 qb6 qb6 w6 wb6 d1 vdd vss reser_tri
Xdr7 qb7 qb7 w7 wb7 d1 vdd vss reser_tri
Xk1 d1 vdd vss reser_keep
Cw1 d1 vss 20f $ wire

* D2 copy: window gate passing d2c inverted, driver with data stacks held on
Xw8 d2c vss w8 vdd vss reser_nor2
Xdr8 vss vdd w8 w8 d2 vdd vss reser_tri
* D1's bus load: 7 closed drivers, keeper, wire
Xdd1 vss vss vss vdd d2 vdd vss reser_tri
Xdd2 vss vss vss vdd d2 vdd vss reser_tri
Xdd3 vss vss vss vdd d2 vdd vss reser_tri
Xdd4 vss vss vss vdd d2 vdd vss reser_tri
Xdd5 vss vss vss vdd d2 vdd vss reser_tri
Xdd6 vss vss vss vdd d2 vdd vss reser_tri
Xdd7 vss vss vss vdd d2 vdd vss reser_tri
Xk2 d2 vdd vss reser_keep
Cw2 d2 vss 20f $ wire

* one-bit-run mask i, active low, around D1's edge for bit i at the PFD: C(i+1)d AND NOT C(i+2)d AND
* NOT q(i-2) AND q(i-1). Its start comes from cd, before the trim, because the mask logic (NAND4, NAND4,
* NOR2, inverter, pdmux NAND) takes about 500 ps at tt. In the pfd bench pmaskb is low for 410-450 ps and
* a masked D1 edge reaches the PFD 250 ps (tt), 374 ps (ss) and 172 ps (ff) after pmaskb falls, so the mask
* covers D2 up to about 190 ps late at tt and ff but only 36 ps late at ss, and never reaches the next
* falling edge's pair (1 UI later at the earliest). Taking the end from odb(i+1) instead made the window
* 760 ps at ss and masked the next pair's early D2
Xce0 cd0 ce0 vdd vss reser_inv wp=0.6u wn=0.3u
Xce1 cd1 ce1 vdd vss reser_inv wp=0.6u wn=0.3u
Xce2 cd2 ce2 vdd vss reser_inv wp=0.6u wn=0.3u
Xce3 cd3 ce3 vdd vss reser_inv wp=0.6u wn=0.3u
Xce4 cd4 ce4 vdd vss reser_inv wp=0.6u wn=0.3u
Xce5 cd5 ce5 vdd vss reser_inv wp=0.6u wn=0.3u
Xce6 cd6 ce6 vdd vss reser_inv wp=0.6u wn=0.3u
Xce7 cd7 ce7 vdd vss reser_inv wp=0.6u wn=0.3u
Xm0 cd1 ce2 qb6 q7 mkb0 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm1 cd2 ce3 qb7 q0 mkb1 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm2 cd3 ce4 qb0 q1 mkb2 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm3 cd4 ce5 qb1 q2 mkb3 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm4 cd5 ce6 qb2 q3 mkb4 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm5 cd6 ce7 qb3 q4 mkb5 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm6 cd7 ce0 qb4 q5 mkb6 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm7 cd0 ce1 qb5 q6 mkb7 vdd vss reser_nand4 wp=0.6u wn=0.4u
Cwm0 mkb0 vss 3f $ wire
Cwm1 mkb1 vss 3f $ wire
Cwm2 mkb2 vss 3f $ wire
Cwm3 mkb3 vss 3f $ wire
Cwm4 mkb4 vss 3f $ wire
Cwm5 mkb5 vss 3f $ wire
Cwm6 mkb6 vss 3f $ wire
Cwm7 mkb7 vss 3f $ wire
* OR of 8; neighbours never both on
Xme mkb0 mkb2 mkb4 mkb6 mke vdd vss reser_nand4 wp=0.6u wn=0.8u
Xmo mkb1 mkb3 mkb5 mkb7 mko vdd vss reser_nand4 wp=0.6u wn=0.8u
Xmn mke mko mkn vdd vss reser_nor2 wp=1.2u wn=0.6u
Xmi mkn mask vdd vss reser_inv wp=1.6u wn=0.8u
Cwm8 mask vss 10f $ wire

* PER-UI CLEAR: each odd clock through its t_wd copy; gate k opens on odb(k) falling, as a D1 window
* gate opens on cdb, and closes five stages later (one of them 0.25 um long), so that clr stays low long
* enough between clears for pdmux's four-stage cut to re-arm: with two long stages clr was low for only
* 150 ps at ss and a sixth of the clears came out as runts; with five short ones some clears were runts at
* tt and ff, and with three stages clr itself was a runt (pfd bench). The OR of the eight gates rises three
* stages after odb (parallel PMOS: the same edge for every k), and pdmux cuts the clear pulse from that edge
Xcx1_0 odb0 oc1_0 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_0 oc1_0 oc2_0 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_0 oc2_0 oc3_0 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_0 oc3_0 oc4_0 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_0 oc4_0 ox0 vdd vss reser_inv wp=1u wn=0.5u
Xcw0 odb0 ox0 wc0 vdd vss reser_nor2
Xcx1_1 odb1 oc1_1 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_1 oc1_1 oc2_1 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_1 oc2_1 oc3_1 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_1 oc3_1 oc4_1 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_1 oc4_1 ox1 vdd vss reser_inv wp=1u wn=0.5u
Xcw1 odb1 ox1 wc1 vdd vss reser_nor2
Xcx1_2 odb2 oc1_2 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_2 oc1_2 oc2_2 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_2 oc2_2 oc3_2 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_2 oc3_2 oc4_2 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_2 oc4_2 ox2 vdd vss reser_inv wp=1u wn=0.5u
Xcw2 odb2 ox2 wc2 vdd vss reser_nor2
Xcx1_3 odb3 oc1_3 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_3 oc1_3 oc2_3 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_3 oc2_3 oc3_3 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_3 oc3_3 oc4_3 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_3 oc4_3 ox3 vdd vss reser_inv wp=1u wn=0.5u
Xcw3 odb3 ox3 wc3 vdd vss reser_nor2
Xcx1_4 odb4 oc1_4 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_4 oc1_4 oc2_4 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_4 oc2_4 oc3_4 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_4 oc3_4 oc4_4 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_4 oc4_4 ox4 vdd vss reser_inv wp=1u wn=0.5u
Xcw4 odb4 ox4 wc4 vdd vss reser_nor2
Xcx1_5 odb5 oc1_5 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_5 oc1_5 oc2_5 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_5 oc2_5 oc3_5 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_5 oc3_5 oc4_5 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_5 oc4_5 ox5 vdd vss reser_inv wp=1u wn=0.5u
Xcw5 odb5 ox5 wc5 vdd vss reser_nor2
Xcx1_6 odb6 oc1_6 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_6 oc1_6 oc2_6 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_6 oc2_6 oc3_6 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_6 oc3_6 oc4_6 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_6 oc4_6 ox6 vdd vss reser_inv wp=1u wn=0.5u
Xcw6 odb6 ox6 wc6 vdd vss reser_nor2
Xcx1_7 odb7 oc1_7 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx2_7 oc1_7 oc2_7 vdd vss reser_inv wp=0.6u wn=0.3u l=0.25u
Xcx3_7 oc2_7 oc3_7 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx4_7 oc3_7 oc4_7 vdd vss reser_inv wp=0.6u wn=0.3u
Xcx5_7 oc4_7 ox7 vdd vss reser_inv wp=1u wn=0.5u
Xcw7 odb7 ox7 wc7 vdd vss reser_nor2
* OR of 8: gates k and k+4 never meet
Xco0 wc0 wc4 cn0 vdd vss reser_nor2 wp=2u wn=0.6u
Xco1 wc1 wc5 cn1 vdd vss reser_nor2 wp=2u wn=0.6u
Xco2 wc2 wc6 cn2 vdd vss reser_nor2 wp=2u wn=0.6u
Xco3 wc3 wc7 cn3 vdd vss reser_nor2 wp=2u wn=0.6u
Xcn cn0 cn1 cn2 cn3 clr vdd vss reser_nand4 wp=2u wn=2.4u $ clr rises at every clear
Cwc clr vss 5f $ wire

.ends reser
