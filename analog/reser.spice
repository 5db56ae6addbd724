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

* a is the timing input: top NMOS
.subckt reser_nand3 a b c y vdd vss wp=0.4u wn=0.6u
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
Xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
Xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
Xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
.ends reser_nand3

* copy of the input converter (analog/clkconv.spice, amplifier A and its inverters): the same 1u/0.13u pair,
* 2u/0.3u mirror and tail biased from vdd, so its delay follows the converter's over the corners (257 / 395 /
* 185 ps at tt / ss / ff in the delay bench) where an inverter chain follows it only by a third; p and n are
* complementary CMOS clocks, y follows p and x is its complement one inverter earlier
.subckt reser_ccopy p n x y vdd vss
XA1 ad p ta vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XA2 a n ta vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XA3 ad ad vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XA4 a ad vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XAT ta vdd vss vss sg13_lv_nmos w=0.7u l=1.5u ng=1 ad=0.203p as=0.203p pd=1.98u ps=1.98u
Xx a x vdd vss reser_inv wp=0.6u wn=0.6u $ the converter's first inverter
Xy x y vdd vss reser_inv wp=1u wn=0.5u
.ends reser_ccopy

* ARM FOR THE ONE-SHOT: armn low (active) while the window that brackets the falling edge between bits n+1 and
* n+2 at the one-shot carries q(n) = 1, so both detector inputs take one decision, q(i-2) for the edge ending
* bit i-1. Window n is [T(n+1), T(n+2)), T(k) = C(k) delayed as a falling edge is from the CTLE output to the
* one-shot (limiter 137 ps, input converter 257 ps at tt) plus the sampler's aperture (32 ps), about 430 /
* 590 / 340 ps at tt / ss / ff. Port c(n) is C(n+1): window n opens on y(n) rising, y following c(n) through a
* converter copy, and closes on x(n+1) falling, one inverter after copy n+1's amplifier rises, so both ends
* come from the copy's rising output; the window NAND and the OR tree stand for the limiter and the aperture.
* Tried first, from the even clocks through an inverter, the copy, the same gates with a slow 4-stack: 170 ps
* too long at tt (delay bench: window opened 0.22 UI before the edge, closed 0.63 UI after it, 11 of 23
* one-bit-run edges fired). Then from the odd clocks, half a UI earlier, through the copy and two more
* inverters: every element there scales with the corner, the half UI does not, so the window sat 0.04 UI
* early at tt, 0.22 UI late at ss and 0.24 UI early at ff, and its disarming edge came 80-150 ps after its
* arming edge at ss, so 10 of 23 one-bit-run edges fired
.subckt reser_arm q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 armn vdd vss
* copy k: p = c(k), n = c(k+4); two 1u gates on each clock, the same on all eight
Xy0 c0 c4 x0 y0 vdd vss reser_ccopy
Xy1 c1 c5 x1 y1 vdd vss reser_ccopy
Xy2 c2 c6 x2 y2 vdd vss reser_ccopy
Xy3 c3 c7 x3 y3 vdd vss reser_ccopy
Xy4 c4 c0 x4 y4 vdd vss reser_ccopy
Xy5 c5 c1 x5 y5 vdd vss reser_ccopy
Xy6 c6 c2 x6 y6 vdd vss reser_ccopy
Xy7 c7 c3 x7 y7 vdd vss reser_ccopy
* window n AND q(n), active low; q outer, settled 1.5 UI before the window; 3-stack NMOS 1.6u against one 0.6u
* PMOS
Xa0 y0 x1 q0 ab0 vdd vss reser_nand3 wp=0.6u wn=1.6u
Xa1 y1 x2 q1 ab1 vdd vss reser_nand3 wp=0.6u wn=1.6u
Xa2 y2 x3 q2 ab2 vdd vss reser_nand3 wp=0.6u wn=1.6u
Xa3 y3 x4 q3 ab3 vdd vss reser_nand3 wp=0.6u wn=1.6u
Xa4 y4 x5 q4 ab4 vdd vss reser_nand3 wp=0.6u wn=1.6u
Xa5 y5 x6 q5 ab5 vdd vss reser_nand3 wp=0.6u wn=1.6u
Xa6 y6 x7 q6 ab6 vdd vss reser_nand3 wp=0.6u wn=1.6u
Xa7 y7 x0 q7 ab7 vdd vss reser_nand3 wp=0.6u wn=1.6u
* OR of 8: NAND4 with a 2u 4-stack against 1.2u PMOS, NOR2 with a 2.4u 2-stack against 1.2u, so that the arming
* edge (a NAND3 falling, a NAND4 PMOS, a NOR2 NMOS) keeps up with the disarming one: with 0.6u there the arming
* edge came 100 ps after the disarming one at ss
Xae ab0 ab2 ab4 ab6 ae vdd vss reser_nand4 wp=1.2u wn=2u
Xao ab1 ab3 ab5 ab7 ao vdd vss reser_nand4 wp=1.2u wn=2u
Xan ae ao armn vdd vss reser_nor2 wp=2.4u wn=1.2u
Cwa armn vss 5f $ wire to the one-shot in the replica delay
.ends reser_arm

.subckt reser q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 co0 co1 co2 co3 co4 co5 co6 co7 d2c d1 d2 mask armn vdd vss

* delayed window clocks
Xtc0 c0 cd0 cdb0 cs0 vdd vss reser_twd
Xtc1 c1 cd1 cdb1 cs1 vdd vss reser_twd
Xtc2 c2 cd2 cdb2 cs2 vdd vss reser_twd
Xtc3 c3 cd3 cdb3 cs3 vdd vss reser_twd
Xtc4 c4 cd4 cdb4 cs4 vdd vss reser_twd
Xtc5 c5 cd5 cdb5 cs5 vdd vss reser_twd
Xtc6 c6 cd6 cdb6 cs6 vdd vss reser_twd
Xtc7 c7 cd7 cdb7 cs7 vdd vss reser_twd
* odd chains: the mask bus windows, half a UI ahead of D1's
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

* ONE-BIT-RUN MASK, D1 ONLY: a bus that carries not q(i-2) in a window around D1's edge for bit i, so D1's
* edge that ends a one-bit run is disarmed at the PFD by the bit that arms D2 at the one-shot. The window is
* D1's own, half a UI earlier: odd clock Co(i), half a UI ahead of D1's window clock, through the same t_wd
* copy, window gate and driver as D1, so the bus changes half a UI before and after D1's edge at every corner.
* D2 is not masked: the one-shot fires only on armed edges.
Xmw0 odb0 os1 mw0 vdd vss reser_nor2
Xmw1 odb1 os2 mw1 vdd vss reser_nor2
Xmw2 odb2 os3 mw2 vdd vss reser_nor2
Xmw3 odb3 os4 mw3 vdd vss reser_nor2
Xmw4 odb4 os5 mw4 vdd vss reser_nor2
Xmw5 odb5 os6 mw5 vdd vss reser_nor2
Xmw6 odb6 os7 mw6 vdd vss reser_nor2
Xmw7 odb7 os0 mw7 vdd vss reser_nor2
Xmwb0 mw0 mwb0 vdd vss reser_inv wp=1.8u wn=0.6u
Xmwb1 mw1 mwb1 vdd vss reser_inv wp=1.8u wn=0.6u
Xmwb2 mw2 mwb2 vdd vss reser_inv wp=1.8u wn=0.6u
Xmwb3 mw3 mwb3 vdd vss reser_inv wp=1.8u wn=0.6u
Xmwb4 mw4 mwb4 vdd vss reser_inv wp=1.8u wn=0.6u
Xmwb5 mw5 mwb5 vdd vss reser_inv wp=1.8u wn=0.6u
Xmwb6 mw6 mwb6 vdd vss reser_inv wp=1.8u wn=0.6u
Xmwb7 mw7 mwb7 vdd vss reser_inv wp=1.8u wn=0.6u
* driver i inverts q(i-2): mask high where bit i-2 is 0
Xmd0 q6 q6 mw0 mwb0 mask vdd vss reser_tri
Xmd1 q7 q7 mw1 mwb1 mask vdd vss reser_tri
Xmd2 q0 q0 mw2 mwb2 mask vdd vss reser_tri
Xmd3 q1 q1 mw3 mwb3 mask vdd vss reser_tri
Xmd4 q2 q2 mw4 mwb4 mask vdd vss reser_tri
Xmd5 q3 q3 mw5 mwb5 mask vdd vss reser_tri
Xmd6 q4 q4 mw6 mwb6 mask vdd vss reser_tri
Xmd7 q5 q5 mw7 mwb7 mask vdd vss reser_tri
Xkm mask vdd vss reser_keep
Cwm mask vss 20f $ wire, as D1's bus

* ONE-SHOT ARM: q(n) in the window [T(n+1), T(n+2)), T(k) = C(k) delayed as a falling edge is from the CTLE
* output to the one-shot (limiter and input converter) plus the sampler's aperture
Xarm q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 armn vdd vss reser_arm

.ends reser
