* a netlist cut short: no .subckt line
X0 y a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.4p ps=4u w=2u l=0.13u
