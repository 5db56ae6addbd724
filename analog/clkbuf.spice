.subckt clkbuf ck ckb vdd vss
* junction areas computed by the kit (as=ad=0)
* small first inverter keeps the load on C(i) light
XP1 m ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XN1 m ck vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* second inverter drives ~15 fF
XP2 ckb m vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XN2 ckb m vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends clkbuf
