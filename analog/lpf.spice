.subckt lpf vctrl vss
Xr vctrl vz vss rppd w=1u l=76.9u  ; 20 kohm: with the 15 uA pump, 60 deg margin at PRBS-7's edges with the D2 path's delay in the loop
Xc1 vz vss cap_cmim w=44.72u l=44.72u  ; 3 pF integrating cap
Xc2 vctrl vss cap_cmim w=7.07u l=7.07u  ; 75 fF ripple cap: C1/C2 = 40 leaves the zero 72 deg of lead, where 10 left 56
Cw1 vctrl vss 10f  ; wire
.ends lpf
