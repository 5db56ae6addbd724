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
.subckt reser_tri dp dn en enb y vdd vss
Xpd mp dp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.348p as=0.696p pd=2.98u ps=5.96u
Xpe y enb mp vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.348p as=0.696p pd=2.98u ps=5.96u
Xne y en mn vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u
Xnd mn dn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u
.ends reser_tri

* bus holder, feedback long and narrow so one driver stack flips it
.subckt reser_keep y vdd vss
Xs y yb vdd vss reser_inv wp=0.3u wn=0.15u
Xf yb y vdd vss reser_inv wp=0.15u wn=0.15u l=1u $ ~1/20 of a driver stack
.ends reser_keep

* window-clock delay t_wd: converter output copy, sampler clock load, limiter share
* d closes windows, db opens the next one: X3-X5 set both t_wd and the break-before-make gap
.subckt reser_twd c d db vdd vss
X1 c c1 vdd vss reser_inv wp=1u wn=0.5u $ converter output stage copy
X2 c1 d vdd vss reser_inv wp=1u wn=0.5u $ converter output stage copy
Xld vss d vss vss sg13_lv_nmos w=1.7u l=0.5u ng=1 ad=0.493p as=0.493p pd=3.98u ps=3.98u $ sampler clock load, ~10 fF gate
* t_wd trim: L of this stage (+16 ps from 0.13u to 0.3u at tt); 0.9u answers the -90 ps D1-D2 offset of the first lane run at tt
X3 d s3 vdd vss reser_inv wp=0.4u wn=0.2u l=0.9u
X4 s3 s4 vdd vss reser_inv wp=0.6u wn=0.3u
* sized like the converter output that feeds the D2 copy: same edge at both window gates
X5 s4 db vdd vss reser_inv wp=1u wn=0.5u
Cwd d vss 3f $ wire
Cwdb db vss 3f $ wire
.ends reser_twd

.subckt reser q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 co0 co1 co2 co3 co4 co5 co6 co7 d2c d1 d2 mask clr vdd vss

* delayed window clocks
Xtc0 c0 cd0 cdb0 vdd vss reser_twd
Xtc1 c1 cd1 cdb1 vdd vss reser_twd
Xtc2 c2 cd2 cdb2 vdd vss reser_twd
Xtc3 c3 cd3 cdb3 vdd vss reser_twd
Xtc4 c4 cd4 cdb4 vdd vss reser_twd
Xtc5 c5 cd5 cdb5 vdd vss reser_twd
Xtc6 c6 cd6 cdb6 vdd vss reser_twd
Xtc7 c7 cd7 cdb7 vdd vss reser_twd
* odd chains: odb unused, each chain stays a full copy
Xto0 co0 od0 odb0 vdd vss reser_twd
Xto1 co1 od1 odb1 vdd vss reser_twd
Xto2 co2 od2 odb2 vdd vss reser_twd
Xto3 co3 od3 odb3 vdd vss reser_twd
Xto4 co4 od4 odb4 vdd vss reser_twd
Xto5 co5 od5 odb5 vdd vss reser_twd
Xto6 co6 od6 odb6 vdd vss reser_twd
Xto7 co7 od7 odb7 vdd vss reser_twd

* windows W(i) = C(i+1)d AND NOT C(i+2)d; opens on cdb(i+1) falling
Xw0 cdb1 cd2 w0 vdd vss reser_nor2
Xw1 cdb2 cd3 w1 vdd vss reser_nor2
Xw2 cdb3 cd4 w2 vdd vss reser_nor2
Xw3 cdb4 cd5 w3 vdd vss reser_nor2
Xw4 cdb5 cd6 w4 vdd vss reser_nor2
Xw5 cdb6 cd7 w5 vdd vss reser_nor2
Xw6 cdb7 cd0 w6 vdd vss reser_nor2
Xw7 cdb0 cd1 w7 vdd vss reser_nor2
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

* odd clocks delayed further: oa ends mask windows, ob ends clear pulses (om long: a shorter pulse dies in the OR tree)
Xoa0 od0 oa0 vdd vss reser_inv wp=0.3u wn=0.15u
Xoa1 od1 oa1 vdd vss reser_inv wp=0.3u wn=0.15u
Xoa2 od2 oa2 vdd vss reser_inv wp=0.3u wn=0.15u
Xoa3 od3 oa3 vdd vss reser_inv wp=0.3u wn=0.15u
Xoa4 od4 oa4 vdd vss reser_inv wp=0.3u wn=0.15u
Xoa5 od5 oa5 vdd vss reser_inv wp=0.3u wn=0.15u
Xoa6 od6 oa6 vdd vss reser_inv wp=0.3u wn=0.15u
Xoa7 od7 oa7 vdd vss reser_inv wp=0.3u wn=0.15u
Xom0 oa0 om0 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xom1 oa1 om1 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xom2 oa2 om2 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xom3 oa3 om3 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xom4 oa4 om4 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xom5 oa5 om5 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xom6 oa6 om6 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xom7 oa7 om7 vdd vss reser_inv wp=0.3u wn=0.15u l=0.25u
Xob0 om0 ob0 vdd vss reser_inv wp=0.3u wn=0.15u
Xob1 om1 ob1 vdd vss reser_inv wp=0.3u wn=0.15u
Xob2 om2 ob2 vdd vss reser_inv wp=0.3u wn=0.15u
Xob3 om3 ob3 vdd vss reser_inv wp=0.3u wn=0.15u
Xob4 om4 ob4 vdd vss reser_inv wp=0.3u wn=0.15u
Xob5 om5 ob5 vdd vss reser_inv wp=0.3u wn=0.15u
Xob6 om6 ob6 vdd vss reser_inv wp=0.3u wn=0.15u
Xob7 om7 ob7 vdd vss reser_inv wp=0.3u wn=0.15u

* one-bit-run mask i, active low: Co(i)d AND NOT Co(i+1)a AND NOT q(i-2) AND q(i-1)
Xm0 od0 oa1 qb6 q7 mkb0 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm1 od1 oa2 qb7 q0 mkb1 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm2 od2 oa3 qb0 q1 mkb2 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm3 od3 oa4 qb1 q2 mkb3 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm4 od4 oa5 qb2 q3 mkb4 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm5 od5 oa6 qb3 q4 mkb5 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm6 od6 oa7 qb4 q5 mkb6 vdd vss reser_nand4 wp=0.6u wn=0.4u
Xm7 od7 oa0 qb5 q6 mkb7 vdd vss reser_nand4 wp=0.6u wn=0.4u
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

* clear pulse j, active low: Co(j)d AND NOT Co(j)b
Xp0 od0 ob0 pb0 vdd vss reser_nand2 wp=0.4u wn=0.6u
Xp1 od1 ob1 pb1 vdd vss reser_nand2 wp=0.4u wn=0.6u
Xp2 od2 ob2 pb2 vdd vss reser_nand2 wp=0.4u wn=0.6u
Xp3 od3 ob3 pb3 vdd vss reser_nand2 wp=0.4u wn=0.6u
Xp4 od4 ob4 pb4 vdd vss reser_nand2 wp=0.4u wn=0.6u
Xp5 od5 ob5 pb5 vdd vss reser_nand2 wp=0.4u wn=0.6u
Xp6 od6 ob6 pb6 vdd vss reser_nand2 wp=0.4u wn=0.6u
Xp7 od7 ob7 pb7 vdd vss reser_nand2 wp=0.4u wn=0.6u
Cwp0 pb0 vss 3f $ wire
Cwp1 pb1 vss 3f $ wire
Cwp2 pb2 vss 3f $ wire
Cwp3 pb3 vss 3f $ wire
Cwp4 pb4 vss 3f $ wire
Cwp5 pb5 vss 3f $ wire
Cwp6 pb6 vss 3f $ wire
Cwp7 pb7 vss 3f $ wire
Xce pb0 pb2 pb4 pb6 cle vdd vss reser_nand4 wp=1u wn=0.6u
Xco pb1 pb3 pb5 pb7 clo vdd vss reser_nand4 wp=1u wn=0.6u
Xcn cle clo cln vdd vss reser_nor2 wp=1.2u wn=0.6u
Xci cln clr vdd vss reser_inv wp=1.6u wn=0.8u
Cwc clr vss 10f $ wire

.ends reser
