.subckt pdbias vpd off vdd vss

* FEED
XMF vpd off vdd vdd sg13_lv_pmos w=88u l=1u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u ; triode, 133 to 214 Ohm over the corners, vpd 0.76 V at 1.1 mA at slow_hot; L 1 um spreads less than short L

* FILTER CAPACITOR
* A PMOS in inversion draws a fifth of the gate current of an NMOS of the same area at tt, a ninth at fast_hot.
* Its n-well sits on vpd, and the well's junction to the substrate adds capacitance the model leaves out.
XMC vpd vss vpd vpd sg13_lv_pmos w=880u l=4u ng=88 as=170.2p ad=167.2p ps=934u pd=913.4u ; 41 to 43 pF, 27 MHz with the feed at fast_cold; L 4 um keeps the channel's resistance to a few Ohm
XW1 vpd vss cparasitic c=20f
.ends pdbias
