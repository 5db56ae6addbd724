.subckt rx_pad pad core vdd vss
XDU vdd pad vss diodevdd_2kv                    ; pad to vdd, 26 fF at 0.8 V
XDL vdd pad vss diodevss_2kv                    ; vss to pad, 26 fF at 0.8 V
Cpad_metal pad vss 142f                         ; pad metal, brings the pin to 200 fF
XRS pad core vss rppd w=40u l=0.3u              ; strap to core, 3.7 ohm keeps the termination near 50 ohm
.ends rx_pad
