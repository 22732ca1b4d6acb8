.subckt ctle in out vdd vss

* TAS, LOW-FREQUENCY PATH
* L 0.5 um keeps Gm1 in strong inversion at slow_cold
XG1N sum in vss vss sg13_lv_nmos w=8.5u l=0.5u ng=2 as=2.89p ad=1.62p ps=18.4u pd=9.26u
XG1P sum in vdd vdd sg13_lv_pmos w=17u l=0.5u ng=2 as=5.78p ad=3.23p ps=35.4u pd=17.8u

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
* R_2 is an rppd in parallel with two gates that hold Gm1 R_2 over supply and temperature. The long
* NMOS has a low V_T and follows mobility, like Gm1; the short PMOS sits near its threshold, so it
* opens with supply and temperature faster than Gm1 gains. Their shares were set by the run
* 'chain box grid' (make chain) for the least drift over 1.08 to 1.32 V and 0 to 85 C at each process.
XR2 sum out vss rppd w=2u l=72u
XFN sum vdd out vss sg13_lv_nmos w=20u l=1.4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u ; gate on vdd
XFP sum vss out vdd sg13_lv_pmos w=15u l=0.28u ng=2 as=5.1p ad=2.85p ps=31.4u pd=15.8u ; gate on vss
.ends ctle
