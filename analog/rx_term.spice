.subckt rx_term inp inn vcm vdd vss
XRP inp vcm vss rppd w=10u l=1.655u             ; 50 ohm, wide for 4 mA peak
XRN inn vcm vss rppd w=10u l=1.655u             ; 50 ohm

* CENTRE TAP
XRT vdd vcm vss rppd w=1u l=15.98u              ; 4.2 kohm
XRB vcm vss vss rppd w=1u l=32.23u              ; 8.4 kohm, vcm 0.80 V, 2.8 kohm Thevenin, 95 uA
XC1 vcm vss cap_cmim w=62u l=62u                ; 4 x 5.8 pF, corner 2.5 MHz
XC2 vcm vss cap_cmim w=62u l=62u
XC3 vcm vss cap_cmim w=62u l=62u
XC4 vcm vss cap_cmim w=62u l=62u
Cw1 vcm vss 5f                                  ; wire
.ends rx_term
