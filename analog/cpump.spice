.subckt cpump up upb dn dnb cp_en preset vctrl ib vdd vss
* bias: self-cascoded NMOS mirrors, top device 12x the W/L of the bottom one
Xbc ib ib bm vss sg13_lv_nmos w=6u l=1u ng=1 m=4 as=1.74p ad=1.74p ps=12.58u pd=12.58u  ; diode for ib, 4 units of 5 uA
Xbs bm ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* enable: gates of the pump mirrors follow ib or are pulled off
Xenn cp_enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xenp cp_enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xetn nb cp_en ib vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xetp nb cp_enb ib vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xeoff nb cp_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; nb to ground when off
Xpoff pb cp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; pb to vdd when off
* PMOS reference branch, 25 uA
Xrc pb nb rm vss sg13_lv_nmos w=6u l=1u ng=1 m=5 as=1.74p ad=1.74p ps=12.58u pd=12.58u  ; 5 units: 25 uA into the PMOS diode
Xrs rm nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xpd pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=5 as=2.32p ad=2.32p ps=16.58u pd=16.58u  ; wide for headroom at 0.85 V and 1.14 V supply
* UP source and steering pair
Xps ps pb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=5 as=2.32p ad=2.32p ps=16.58u pd=16.58u  ; Icp = 25 uA
Xsu vctrl upb ps vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; TG to vctrl while up, conducts over 0.3-0.9 V
Xsun vctrl up ps vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xsud dump up ps vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; TG to dump otherwise
Xsudn dump upb ps vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* DN sink and steering pair
Xdc nd nb dm vss sg13_lv_nmos w=6u l=1u ng=1 m=5 as=1.74p ad=1.74p ps=12.58u pd=12.58u  ; Icp = 25 uA
Xds dm nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xsd vctrl dn nd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; TG from vctrl while dn; N 2u / P 1.5u balances UP and DN edges
Xsdp vctrl dnb nd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xsdd dump dnb nd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; TG from dump otherwise
Xsddp dump dn nd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* unity-gain buffer holds dump at vctrl
Xbt tl ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=6 as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; ~30 uA tail, plain device: headroom at low vctrl
Xb1 o1 vctrl tl vss sg13_lv_nmos w=8u l=0.25u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u  ; wide, short: low Vgs for vctrl down to 0.35 V
Xb2 dump dump tl vss sg13_lv_nmos w=8u l=0.25u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
Xl1 o1 o1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xl2 dump o1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xcd dump vss cap_cmim w=26u l=26u  ; 1 pF holds dump during pulses, sets buffer pole
* preset to VMID, divider only on in preset
Xpin presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xpip presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xph vdh presetb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; header, divider off outside preset
Xr1 vdh vmid vss rppd w=0.5u l=39.1u  ; 20 kohm, Thevenin 10 kohm into the filter
Xr2 vmid vdl vss rppd w=0.5u l=39.1u  ; 20 kohm
Xpf vdl preset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  ; footer
Xtn vctrl preset vmid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xtp vctrl presetb vmid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  ; TG at mid-rail, ~1 kohm
Cw1 vctrl vss 5f  ; wire
Cw2 nb vss 5f  ; wire
.ends cpump
