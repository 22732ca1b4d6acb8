.subckt outbuf in out nb vdd vss
* INPUT LOW-PASS
XR1 in gate vss rppd w=4u l=3.6u b=0 m=1 ; about 250 Ohm, low enough to keep its noise under the TIA's
XC1 gate vss cap_cmim w=11.3u l=11.3u ; 190 fF, plus the follower gate puts the pole near 2.2 GHz
XW1 gate vss cparasitic c=3f

* SINK BIAS
* The sink runs at L 0.3u to keep its drain capacitance off the output. Because of the reverse
* short-channel effect it cannot share nb directly, so a PMOS mirror hands 10 uA to a local diode of the same L.
XM3 pgate nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; copy of the bias reference, 10 uA
XM4 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; diode, long L to match XM5
XM5 nd pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; 1:1
XM6 nd nd vss vss sg13_lv_nmos w=1.6u l=0.3u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; local diode, one sink finger
XW3 pgate vss cparasitic c=2f
XRF nd ndf vss rppd w=0.5u l=38u b=0 m=1 ; 20 kOhm with XC2 filters the mirror's noise below 10 MHz
XC2 ndf vss cap_cmim w=26u l=26u ; 1 pF, holds the sink gate against the output swing coupled through its Cgd
XW4 nd vss cparasitic c=2f

* FOLLOWER AND SINK
XM1 vdd gate out vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u ; puts out near 0.3 V at 0.3 mA from a 0.7 V input; L 0.5u for lower V_T spread
XM2 out ndf vss vss sg13_lv_nmos w=43.2u l=0.3u ng=27 as=7.616p ad=7.616p ps=54.32u pd=54.32u ; 27 fingers of XM6, 0.3 mA at tt (DIBL adds 10 %); keeps 85 % of its current at 0.15 V
XW2 out vss cparasitic c=3f
.ends outbuf
