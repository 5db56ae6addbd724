.subckt replica_delay limp limn armn vbn vbp d2c vdd vss
* data to CMOS, then a fixed-width low pulse from each armed falling edge (armn from the re-serialiser)
XCX limp limn x vdd vss clkconv
XOS x armn vbn vbp f fb vdd vss oneshot
* input filter: the one-shot's CMOS edge made ring-like, so the first stage
* takes about a ring stage's delay; 1.5 kohm, as rppd x MIM runs 20 % slow at
* ss against the locked ring
XRF f fr vss rppd w=0.5u l=2.9u
XRFB fb fbr vss rppd w=0.5u l=2.9u
XCF fr vss cap_cmim w=3.2u l=3.2u
XCFB fbr vss cap_cmim w=3.2u l=3.2u
* three ring stages; each output sees what a ring node sees
X1 fr fbr a1p a1n vbn vbp vdd vss ring_stage
X2 a1p a1n a2p a2n vbn vbp vdd vss ring_stage
X3 a2p a2n a3p a3n vbn vbp vdd vss ring_stage
* next-stage load after the third stage
X4 a3p a3n a4p a4n vbn vbp vdd vss ring_stage
* no extra load on stage 1: a 1.2 UI pulse from rest must still cross at a3
* two converter inputs on every node (one as p, one as n); unused outputs left open
XD1P a1p a1n u1p vdd vss clkconv
XD1N a1n a1p u1n vdd vss clkconv
XD2P a2p a2n u2p vdd vss clkconv
XD2N a2n a2p u2n vdd vss clkconv
XD3N a3n a3p u3n vdd vss clkconv
* live converter
XCC a3p a3n d2c vdd vss clkconv
* wire: the replica's links are routed to the ring's length (analog/ring.spice), so each node
* carries a ring node's estimated 6.4 fF and the three stages keep the ring stage's delay
Cw1p a1p vss 6.4f
Cw1n a1n vss 6.4f
Cw2p a2p vss 6.4f
Cw2n a2n vss 6.4f
Cw3p a3p vss 6.4f
Cw3n a3n vss 6.4f
* wire from the one-shot to the first stage
Cwf f vss 5f
Cwfb fb vss 5f
.ends replica_delay
