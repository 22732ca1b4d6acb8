.subckt ctle in out vdd vss

* TAS, LOW-FREQUENCY PATH
* L 0.5 um: strong inversion at tt with little load on the TIA; Gm1 R_2 near 1
XG1N sum in vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XG1P sum in vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* TAS, HIGH-PASS PATH
* R_hp C_hp near 130 ps with the replica's 1/gm puts the boost between about 0.7 and 1.3 GHz
XCHP in hp cap_cmim w=11u l=11u
XRHP hp rep vss rppd w=1u l=1.75u
* Gm2 at 1.25 times Gm1's width and short L: about 3 dB of boost, which slow_cold needs for 0.9 GHz
XG2N sum hp vss vss sg13_lv_nmos w=7.5u l=0.3u ng=2 as=2.55p ad=1.43p ps=16.4u pd=8.26u
XG2P sum hp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=4 as=3.98p ad=2.85p ps=24.6u pd=16.5u

* Gm2 BIAS
* diode-connected replica of Gm2 holds its gate at the trip point from a low impedance
XRN rep rep vss vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XRP rep rep vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XCREP rep vss cap_cmim w=20u l=20u

* TIS
* short NMOS and long, wide PMOS skew the trip point up, so the follower after it keeps headroom
XTN out sum vss vss sg13_lv_nmos w=48u l=0.2u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
XTP out sum vdd vdd sg13_lv_pmos w=144u l=0.4u ng=16 as=30.1p ad=27.4p ps=169u pd=150u
* R_2 620 Ohm: a wide TIS and Gm1 with a low R_2 keep the CTLE's noise small at the input
XR2 sum out vss rppd w=2u l=4.75u
.ends ctle
