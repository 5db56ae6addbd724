.subckt lpf vctrl vss
Xr vctrl vz vss rppd w=1u l=92.8u  ; 24 kohm: damping 0.9 at a 12 MHz natural frequency, so a 60 mV supply step moves the phase under 0.15 UI
Xc1 vz vss cap_cmim w=25.8u l=25.8u  ; 1 pF integrating cap
Xc2 vctrl vss cap_cmim w=8.16u l=8.16u  ; 0.1 pF ripple cap; more raises the step's peak error faster than it cuts pattern jitter
Cw1 vctrl vss 10f  ; wire
.ends lpf
