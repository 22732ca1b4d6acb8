.subckt tia in out t0 t1 t2 vdd vss

* INVERTER
* The sizing run 'sizing tt grid with corner follow-up' (make sizing) maximised the worst SNR under
* ripple over tt, slow_cold, fast_hot, slow_hot and fast_low_hot at L 0.2 um, Wp/Wn 3, Wn 30.5 um
* and R_F 1.25 kOhm with a light load. Under the full CTLE load we keep its L and ratio and take
* Wn 40 um for bandwidth at the slow corners; 1.3 mA at tt.
XMN out in vss vss sg13_lv_nmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMP out in vdd vdd sg13_lv_pmos w=120u l=0.2u ng=16 as=25.1p ad=22.8p ps=143u pd=128u

* FEEDBACK
* fixed leg R_0 1.89 kOhm, alone at code 7; code 4 centres the processes at the test point
XR0 in out vss rppd w=2u l=14.3u
* binary legs of 15.2, 7.6 and 3.8 times R_0 with the gate R_on at tt, each on while its bit is low: steps
* of 0.5 to 0.6 dB from code 1 to 6, so a part lands within 0.3 dB of the target at test
XR1 in f0 vss rppd w=1u l=100u
XR2 in f1 vss rppd w=1u l=49.9u
XR3 in f2 vss rppd w=1u l=24.9u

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
.ends tia
