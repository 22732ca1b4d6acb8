.subckt outbuf in out nb vdd vss
* INPUT LOW-PASS
XR1 in gate vss rppd w=4u l=3.6u b=0 m=1 ; about 250 Ohm, low enough to keep its noise under the TIA
XC1 gate vss cap_cmim w=8.2u l=8.2u ; 100 fF: the pole bounds the noise bandwidth but stays clear of the chain's 0.9 GHz at slow_cold
XW1 gate vss cparasitic c=3f

* SINK BIAS
* The sink cannot share nb, whose reference has L 1 um, because of the reverse short-channel effect.
* A PMOS mirror hands 40 uA to a local diode of the sink's own L instead.
XM3 pgate nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; copy of the bias reference, 10 uA
XM4 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; diode, long L to match XM5
XM5 nd pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u ; 1:4, 40 uA
XM6 nd nd vss vss sg13_lv_nmos w=19.2u l=0.5u ng=8 as=4.37p ad=3.65p ps=27.6u pd=22.2u ; local diode, 8 sink fingers; 9 um2 keeps the sink current mismatch near 1 %
XW3 pgate vss cparasitic c=2f
XRF nd ndf vss rppd w=0.5u l=38u b=0 m=1 ; 20 kOhm with XC2 filters the mirror noise below 10 MHz
XC2 ndf vss cap_cmim w=26u l=26u ; 1 pF, holds the sink gate against the output swing coupled through its Cgd
XW4 nd vss cparasitic c=2f

* FOLLOWER AND SINK
XM1 vdd gate out vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u ; about 0.4 V of V_GS at 0.2 mA puts out near 0.26 V at tt and 0.18 V at slow_cold
XM2 out ndf vss vss sg13_lv_nmos w=96u l=0.5u ng=40 as=19p ad=18.2p ps=117u pd=111u ; five times XM6, 0.2 mA at tt; wide so V_DS stays 50 mV above V_DSAT at slow_cold
XW2 out vss cparasitic c=3f
.ends outbuf
