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
* Wire of each node, estimated from the drawn stage (layout/ring_stage.py: 18.4 x 14.1 um, inputs
* at the bottom edge, outputs at the top, 15.3 um stacking pitch). The eight stages stack in one
* column in the order 0 7 1 6 2 5 3 4, so that every link spans two pitches and all sixteen nodes
* carry the same wire: 31 um up the channel beside the column, 7 um across to the input, and a 10 um
* spur to the two converters, all Metal3 0.3 um wide. Per um, 0.066 fF of area and fringe (the kit's
* Magic values: 12.0 aF/um2, 31.4 aF/um an edge) and 0.086 fF to the channel's neighbouring ring
* nets at 0.7 um (37.7 aF/um over the spacing less 0.045 um, 1.5 neighbours on average):
* 38 um x 0.152 + 10 um x 0.066 = 6.4 fF. The stage's own wiring is in its extracted netlist.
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
.ends ring
