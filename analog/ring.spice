.subckt ring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vbn vbp vdd vss
* stage 0 twisted: its ip is n15, its in is n7
X0 n15 n7 n0 n8 vbn vbp vdd vss ring_stage
X1 n0 n8 n1 n9 vbn vbp vdd vss ring_stage
X2 n1 n9 n2 n10 vbn vbp vdd vss ring_stage
X3 n2 n10 n3 n11 vbn vbp vdd vss ring_stage
X4 n3 n11 n4 n12 vbn vbp vdd vss ring_stage
X5 n4 n12 n5 n13 vbn vbp vdd vss ring_stage
X6 n5 n13 n6 n14 vbn vbp vdd vss ring_stage
X7 n6 n14 n7 n15 vbn vbp vdd vss ring_stage
* wire to the two converters of each node
Cw0 n0 vss 5f
Cw1 n1 vss 5f
Cw2 n2 vss 5f
Cw3 n3 vss 5f
Cw4 n4 vss 5f
Cw5 n5 vss 5f
Cw6 n6 vss 5f
Cw7 n7 vss 5f
Cw8 n8 vss 5f
Cw9 n9 vss 5f
Cw10 n10 vss 5f
Cw11 n11 vss 5f
Cw12 n12 vss 5f
Cw13 n13 vss 5f
Cw14 n14 vss 5f
Cw15 n15 vss 5f
.ends ring
