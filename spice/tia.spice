.subckt tia in out t0 t1 t2 vdd vss

* INVERTER
* Wn 20 um / Wp 40 um at L 0.3 um: 0.53 mA at tt, 1.3 GHz closed loop at slow_cold with the pad
XMN out in vss vss sg13_lv_nmos w=20u l=0.3u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u
XMP out in vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

* FEEDBACK
* fixed leg R_0 2.0 kOhm, alone at code 7
XR0 in out vss rppd w=2u l=15.4u
* binary legs 14k, 7k and 3.5k including the gate R_on at tt, switched on by a low bit
XR1 in f0 vss rppd w=1u l=46.5u
XR2 in f1 vss rppd w=1u l=23u
XR3 in f2 vss rppd w=1u l=11.5u

* TRIM GATES
* L 0.5 um for overdrive at slow_cold; gates sit at the output end to keep their channel off the input
XSN0 f0 tb0 out vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP0 f0 t0 out vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN1 f1 tb1 out vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP1 f1 t1 out vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XSN2 f2 tb2 out vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XSP2 f2 t2 out vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* GATE COMPLEMENTS
XIN0 tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP0 tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN1 tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN2 tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2 tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XW0 in vss cparasitic c=6f
XW1 out vss cparasitic c=8f
XW2 f0 vss cparasitic c=2f
XW3 f1 vss cparasitic c=2f
XW4 f2 vss cparasitic c=2f
.ends tia
