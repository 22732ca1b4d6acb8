.subckt ctle in out vdd vss

* TAS, LOW-FREQUENCY PATH
* L 0.5 um keeps Gm1 in strong inversion at slow_cold, as the TIS feedback gate is
XG1N sum in vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XG1P sum in vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* TAS, HIGH-PASS PATH
* R_hp C_hp near 120 ps with the replica's 1/gm puts the boost near 1 GHz, where the TIA rolls off
XCHP in hp cap_cmim w=7.8u l=7.8u
XRHP hp rep vss rppd w=1u l=3.5u
* Gm2 at two thirds of Gm1's width and short L: about 2 dB of boost
XG2N sum hp vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XG2P sum hp vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* Gm2 BIAS
* diode-connected replica of Gm2 holds its gate at the trip point from a low impedance
XRN rep rep vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRP rep rep vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XCREP rep vss cap_cmim w=20u l=20u

* TIS
* short NMOS and long, wide PMOS skew the trip point up, so the follower after it keeps headroom
XTN out sum vss vss sg13_lv_nmos w=48u l=0.2u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
XTP out sum vdd vdd sg13_lv_pmos w=144u l=0.4u ng=16 as=30.1p ad=27.4p ps=169u pd=150u

* TIS FEEDBACK
* R_2 is an rppd of 1.8 kOhm in parallel with a transmission gate of Gm1's length. The gate's
* conductance follows supply, temperature and process as Gm1 does, so the gain Gm1 R_2 becomes
* largely a ratio of like devices; the rppd share sets how much of the corner spread is left.
* The run 'chain corner grid' (make chain) chose the rppd length, the gate width and Gm2.
XR2 sum out vss rppd w=2u l=14u
XFN sum vdd out vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u ; gate on vdd
XFP sum vss out vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; gate on vss
.ends ctle
