Ring stage delay: eight drawn stages closed as the lane's ring, each node loaded as a ring node
* The lane's ring (analog/ring.spice) wired here at the stage level: stage 0 twisted, every node
* driving the next stage, two converter inputs (analog/clkconv.spice, as in the ring bench) and the
* parent's wire estimate from the drawn pitch (6.4 fF, analog/ring.spice). vbn and vbp are the
* replica bias's outputs at the corner's lane band with vctrl at VDD/2 (corner params, signoff/ring_stage.toml).
.include $ROOT/analog/clkconv.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 {vbn}
Vbp vbp 0 {vbp}

X0 n15 n7 n0 n8 vbn vbp vdd vss ring_stage
X1 n0 n8 n1 n9 vbn vbp vdd vss ring_stage
X2 n1 n9 n2 n10 vbn vbp vdd vss ring_stage
X3 n2 n10 n3 n11 vbn vbp vdd vss ring_stage
X4 n3 n11 n4 n12 vbn vbp vdd vss ring_stage
X5 n4 n12 n5 n13 vbn vbp vdd vss ring_stage
X6 n5 n13 n6 n14 vbn vbp vdd vss ring_stage
X7 n6 n14 n7 n15 vbn vbp vdd vss ring_stage

* converters: node k is p of converter k and n of converter k+8 (mod 16), as in the lane
Xc0 n0 n8 c0 vdd vss clkconv
Xc1 n1 n9 c1 vdd vss clkconv
Xc2 n2 n10 c2 vdd vss clkconv
Xc3 n3 n11 c3 vdd vss clkconv
Xc4 n4 n12 c4 vdd vss clkconv
Xc5 n5 n13 c5 vdd vss clkconv
Xc6 n6 n14 c6 vdd vss clkconv
Xc7 n7 n15 c7 vdd vss clkconv
Xc8 n8 n0 c8 vdd vss clkconv
Xc9 n9 n1 c9 vdd vss clkconv
Xc10 n10 n2 c10 vdd vss clkconv
Xc11 n11 n3 c11 vdd vss clkconv
Xc12 n12 n4 c12 vdd vss clkconv
Xc13 n13 n5 c13 vdd vss clkconv
Xc14 n14 n6 c14 vdd vss clkconv
Xc15 n15 n7 c15 vdd vss clkconv

* parent wiring between stages and to the converters
Cw0 n0 vss 6.4f
Cw1 n1 vss 6.4f
Cw2 n2 vss 6.4f
Cw3 n3 vss 6.4f
Cw4 n4 vss 6.4f
Cw5 n5 vss 6.4f
Cw6 n6 vss 6.4f
Cw7 n7 vss 6.4f
Cw8 n8 vss 6.4f
Cw9 n9 vss 6.4f
Cw10 n10 vss 6.4f
Cw11 n11 vss 6.4f
Cw12 n12 vss 6.4f
Cw13 n13 vss 6.4f
Cw14 n14 vss 6.4f
Cw15 n15 vss 6.4f

* a start: one half of the ring pulled apart
.ic v(n0)={vdd} v(n8)={vdd-0.6}

.tran 5p 32n 0 20p
.control
set num_threads=1
run
* four whole periods after 12 ns of settling: crossings of n0 over n8, rising
let dn = v(n0) - v(n8)
meas tran t1 when dn=0 rise=1 from=12n
meas tran t5 when dn=0 rise=5 from=12n
let period = (t5 - t1)/4
let stage_delay_ps = period/16*1e12
meas tran swing_hi max v(n0) from=12n to=32n
meas tran swing_lo min v(n0) from=12n to=32n
let swing_mv = (swing_hi - swing_lo)*1e3
print stage_delay_ps swing_mv
.endc
.end
