* three fingers of one NMOS (the middle one drawn with source and drain swapped), two of a PMOS,
* one NMOS on another gate, a capacitor and a wire capacitance
.subckt cell a b y vdd vss
X0 y a t vss sg13_lv_nmos ad=0.1p pd=1u as=0.4p ps=4u w=2u l=0.13u pre_layout=0
X1 t a y vss sg13_lv_nmos ad=0.3p pd=3u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X2 y a t vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=2u l=0.13u pre_layout=0
X3 y b t vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X4 y y vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X5 vdd y y vdd sg13_lv_pmos ad=0.6p pd=6u as=1.0p ps=10u w=1u l=0.13u pre_layout=0
X6 y vdd cap_cmim l=4.35u w=4.35u
Cw0 y vss 1.5e-15
.ends cell
