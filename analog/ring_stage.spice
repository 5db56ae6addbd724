.subckt ring_stage ip in op on vbn vbp vdd vss
* junction areas computed by the kit (as=ad=0)
* pair: steers the whole tail within the 0.6 V swing
XM1 on ip t vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XM2 op in t vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3
* tail: 9 units; the replica tails in replica_bias are 3 (x3)
XMT t vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=9
* biased loads: vbp from the replica sets the low level to VDD-0.6 V
XL1 on vbp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=8
XL2 op vbp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=8
* diode loads: off above VDD-0.45 V, about 40 % of the tail at the low level.
* The biased load alone sits near saturation there and lets a falling node creep
* for nanoseconds; the diode lands it. More diode slows the rise, which the
* biased load alone charges, and gives the memory back.
XD1 on on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XD2 op op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4
* MIM is most of the node capacitance, so f ~ I/(C Vsw) tracks rppd and MIM;
* 4.35 um keeps band 31 under 400 MHz at ff
XC1 op vdd cap_cmim w=4.35u l=4.35u
XC2 on vdd cap_cmim w=4.35u l=4.35u
.ends ring_stage
