.subckt ring_stage ip in op on vbn vbp vdd vss
* junction areas computed by the kit (as=ad=0)
* pair: steers the whole tail within the 0.4 V swing
XM1 on ip t vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XM2 op in t vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3
* tail: 9 units; the replica tails in replica_bias are 3 (x3)
XMT t vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=9
* loads, triode at tt: vbp from the replica sets the low level to VDD-0.4 V
XL1 on vbp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=3
XL2 op vbp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=3
* MIM is most of the node capacitance, so f ~ I/(C Vsw) tracks rppd and MIM
XC1 op vdd cap_cmim w=7.2u l=7.2u
XC2 on vdd cap_cmim w=7.2u l=7.2u
.ends ring_stage
