.subckt dcoc_amp inp inn out nb vdd vss
* TAIL BIAS
* The reference current follows vdd, and its ripple through the tail and load moved the output
* by -16 dB of vdd at 300 kHz, where the offset loop no longer corrects it. 500 kOhm and 4 pF
* filter the mirror gate above 80 kHz; their 2 us time constant stays inside the start-up limit.
XRB nb nbf vss rhigh w=0.5u l=184u b=0 m=1
XCB nbf vss cap_cmim w=52u l=52u
* Two fingers in series copy one finger of the bias reference, the upper one cascoding the lower.
* A single L 1 um finger loaded pb with about 600 kOhm and put 5 % of the supply's ripple across the
* load's V_SG from 250 kHz to 2 MHz.
XM1 pb nbf mid1 vss sg13_lv_nmos w=4u l=1u ng=2 as=1.02p ad=0.68p ps=7.02u pd=4.68u
XM1B mid1 nbf vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.02p ad=0.68p ps=7.02u pd=4.68u
XM2 pb pb vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; diode, two 4u/4u units; L 4u for the output stage's gain
* 1 pF to vdd keeps the mirror gate on the supply above 1 MHz, where the few fF to vss would
* otherwise divide the ripple onto it.
XCS pb vdd cap_cmim w=26u l=26u
XW1 pb vss cparasitic c=3f
XW7 nbf vss cparasitic c=3f

* INPUT STAGE
* The tail runs at only 1.25 uA because GBW = gm1 / 2 pi Cc: a larger pair current would need
* a Miller capacitor of tens of pF for 350 kHz.
XM3 tail pb vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 1.25 uA
XM4 first inp tail tail sg13_lv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 um2 for offset; well tied to the tail for headroom at 0.15 V inputs
XM5 mirror inn tail tail sg13_lv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 mirror mirror vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 64 um2 for an offset share near 0.7 mV; W/L 1 matches XM8's current density
XM7 first mirror vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XW2 tail vss cparasitic c=3f
XW3 first vss cparasitic c=3f
XW4 mirror vss cparasitic c=2f

* OUTPUT STAGE
XM8 out first vss vss sg13_lv_nmos w=64u l=8u ng=8 as=6.8p ad=5.44p ps=49u pd=39.2u ; eight XM6 units at 5 uA, in moderate inversion so it stays saturated down to a 0.2 V sink gate
XM9 out pb vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u ; four units, 5 uA
XW5 out vss cparasitic c=3f

* COMPENSATION
XR1 zero out vss rppd w=0.5u l=77u b=0 m=1 ; about 40 kOhm, over 1/gm of XM8 (9 kOhm) so the zero lands in the left half-plane
XC1 first zero cap_cmim w=50u l=50u ; 3.75 pF for 350 kHz with gm1 near 9 uS
XW6 zero vss cparasitic c=2f
.ends dcoc_amp
