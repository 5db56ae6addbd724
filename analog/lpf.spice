.subckt lpf vctrl vss
Xr vctrl vz vss rppd w=1u l=46.4u  ; 12 kohm, 1 um wide for matching and current density
Xc1 vz vss cap_cmim w=73u l=73u  ; 8 pF, integrating cap
Xc2 vctrl vss cap_cmim w=23.1u l=23.1u  ; 0.8 pF, ripple cap
Cw1 vctrl vss 10f  ; wire
.ends lpf
