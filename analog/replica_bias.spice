.subckt replica_bias vctrl band4 band3 band2 band1 band0 vbn vbp ib vdd vss
* junction areas computed by the kit (as=ad=0)
* mirror unit 1u/2u carries 1 uA: ib (20 uA) is 20 units
XNIB ib ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=20

* cascode gate vcb: two stacked diodes on 5 uA; a diode's Vgs hardly moves
* with the few % its current changes with VDD
XND nd ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=5
XPD nd nd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XPDO vcb nd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XD1 vcb vcb dd vss sg13_lv_nmos w=3u l=1u ng=1 m=1
XD2 dd dd vss vss sg13_lv_nmos w=3u l=1u ng=1 m=1

* vr = 20 uA x 30 kohm from ground, the V-to-I reference; cascoded sink
XNR nr ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=20
XCNR pr vcb nr vss sg13_lv_nmos w=8u l=2u ng=1 m=1
XPR pr pr vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2
XPRO vr pr vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2
XRR vr vss vss rppd w=0.5u l=57u

* references on 20 uA: vsw = VDD - 0.4 V for the sum and current replicas,
* vlow = VDD - 0.6 V for the swing; cascode keeps Isw off VDD and holds XNSW
* at the ib diode's Vds
XRSW vdd vsw vss rppd w=0.5u l=39.5u
XRSL vsw vlow vss rppd w=0.5u l=19.75u
XCSW vlow vcb csw vss sg13_lv_nmos w=8u l=2u ng=1 m=1
XNSW csw ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=20

* V-to-I: twin source followers on rppd. XM1 adds I1 at x, XM2 takes I2 out at y;
* at vctrl = vr they cancel, so Vt and its drift leave the tail current.
* Gain ~1/(R + 1/gm) ~ 40 uA/V on 22 kohm; degeneration makes both drains stiff
XM1 x vctrl s1 vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XR1 s1 vss vss rppd w=0.5u l=42u
XM2 y vr s2 vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XR2 s2 vss vss rppd w=0.5u l=42u

* fixed part 25 units; band DAC 1, 2, 4, 8, 16 units (step <= 4 % at band 0)
XNF dsum ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=25
XS0 dsum band0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN0 d0 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XS1 dsum band1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN1 d1 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
XS2 dsum band2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN2 d2 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4
XS3 dsum band3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XN3 d3 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
XS4 dsum band4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XN4 d4 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16
* cascode: DAC drains stay near the ib diode's Vds whatever VDD does
XCS x vcb dsum vss sg13_lv_nmos w=16u l=2u ng=1 m=1

* sum node x held at vsw by OTA2: XPX and XPO both sit at Vsd = 0.4 V, so
* XPO copies the sum 1:1 at any VDD
XPX x vpx vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=4
XPO y vpx vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=4
XCPX vpx vdd cap_cmim w=20u l=20u

* current replica at 1/3 scale: OTA3 sets vbn so this tail, at the ring's
* tail voltage, sinks the sum less I2 (ring tail x3)
XYP y vdd yt vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XYT yt vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=3
XCBN vbn vss cap_cmim w=30u l=30u

* swing replica at 1/3 scale (biased load 8 x 0.7u, diode 4 x 1u), input held
* at the high level; OTA1 sets vbp
XRL rep vbp vdd vdd sg13_lv_pmos w=1.8667u l=0.13u ng=1 m=1
XRD rep rep vdd vdd sg13_lv_pmos w=1.3333u l=0.13u ng=1 m=1
XRP rep vdd rt vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRT rt vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 m=3
XCBP vbp vdd cap_cmim w=30u l=30u

* OTA1: vbp rises while rep sits above vlow
XAT at ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
XA1 a1 rep at vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XA2 a2 vlow at vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XA3 a1 a1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XA4 a2 a2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XA5 vbp a1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XA6 a3 a2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XA7 a3 a3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XA8 vbp a3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* OTA2: vpx rises while x sits above vsw
XBT bt ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
XB1 b1 x bt vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XB2 b2 vsw bt vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XB3 b1 b1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XB4 b2 b2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XB5 vpx b1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XB6 b3 b2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XB7 b3 b3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XB8 vpx b3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* OTA3: vbn rises while y sits above vsw
XCT ct ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
XC1 c1 y ct vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XC2 c2 vsw ct vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XC3 c1 c1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XC4 c2 c2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XC5 vbn c1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XC6 c3 c2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XC7 c3 c3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XC8 vbn c3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends replica_bias
