.subckt clkconv p n ck vdd vss
* junction areas computed by the kit (as=ad=0)
* two mirror amplifiers with crossed inputs: p and n each see one diode-side
* and one output-side gate, so their capacitances are equal
* input pairs 1u/0.13u: 2u/0.26u slowed the ring by a quarter
* amplifier A: a follows p
XA1 ad p ta vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XA2 a n ta vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* mirror 2u/0.3u: a 1u/0.13u mirror was the largest mismatch term
XA3 ad ad vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XA4 a ad vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
* tail biased from vdd, ~25 uA: the larger mirror at the old delay
XAT ta vdd vss vss sg13_lv_nmos w=0.7u l=1.5u ng=1 m=1
* amplifier B: b follows n
XB1 bd n tb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XB2 b p tb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XB3 bd bd vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XB4 b bd vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XBT tb vdd vss vss sg13_lv_nmos w=0.7u l=1.5u ng=1 m=1
* first inverters: x = not p, y = not n
XIXP x a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIXN x a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XIYP y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIYN y b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* weak cross-coupled pair: x and y cross at mid-rail, sets the duty cycle
XKXP x y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XKXN x y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XKYP y x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XKYN y x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* output driver: ~25 fF (sampler, two window gates, clkbuf)
XOP ck x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XON ck x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* dummy driver on y keeps x and y loaded alike
XDP yd y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDN yd y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends clkconv
