* a MOS line without its drain area: the merge must refuse it
.subckt cell a y vss
X0 y a vss vss sg13_lv_nmos pd=1u as=0.4p ps=4u w=2u l=0.13u
.ends cell
