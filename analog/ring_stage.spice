.subckt ring_stage ip in op on vbn vbp vdd vss
* junction areas computed by the kit (as=ad=0)
* pair: steers the whole tail within the swing (0.6 V at tt, 0.47-0.71 V from ff at 125 C to ss at -40 C)
XM1 on ip t vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XM2 op in t vss sg13_lv_nmos w=2u l=0.13u ng=1 m=3
* tail: 9 units; the replica tails in replica_bias are 3 (x3)
XMT t vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=9
* biased loads: vbp from the replica sets the low level to vlow, VDD less ib_rb times an rppd
XL1 on vbp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=8
XL2 op vbp vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=8
* diode loads: off within a threshold of VDD, 39-45 % of the tail at the low level at every corner,
* as ib_rb and so the swing fall with their threshold.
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
