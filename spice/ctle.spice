.subckt ctle in out vdd vss

* TAS, LOW-FREQUENCY PATH
* L 1 um: low V_T buys overdrive at slow_cold and keeps the gain spread near 2 dB
XG1N sum in vss vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XG1P sum in vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* TAS, HIGH-PASS PATH
* R_hp C_hp near 100 ps puts the boost between about 0.8 and 1.6 GHz
XCHP in hp cap_cmim w=5u l=5u
XRHP hp rep vss rppd w=1u l=7.6u
XG2N sum hp vss vss sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG2P sum hp vdd vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Gm2 BIAS
* diode-connected replica at twice Gm2 holds its gate at the trip point from a low impedance
XRN rep rep vss vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP rep rep vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XCREP rep vss cap_cmim w=20u l=20u

* TIS
* short NMOS and long, wide PMOS skew the trip point up, so the follower after it keeps headroom
XTN out sum vss vss sg13_lv_nmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
XTP out sum vdd vdd sg13_lv_pmos w=36u l=0.4u ng=8 as=8.19p ad=6.84p ps=48.6u pd=39u
* R_2 2.5 kOhm: TIS loop gain near 10 keeps its gain close to R_2 at slow_cold
XR2 sum out vss rppd w=1u l=9.5u

* WIRE LOADS
XW0 in vss cparasitic c=4f
XW1 sum vss cparasitic c=5f
XW2 hp vss cparasitic c=2f
XW3 out vss cparasitic c=5f
.ends ctle
