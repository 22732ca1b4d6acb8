.subckt dcoc_lpf in out en vdd vss
* ENABLE COMPLEMENT
XM1 enb en vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter, drives only the PMOS gates
XM2 enb en vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The pull-up is driven one inverter later so that it turns on only after XM6 is off, to avoid
* pushing charge onto the capacitor at the moment of hold.
XM8 late enb vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 late enb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD GATE
* Two gates in series with the node between them pulled to vdd while holding. A single NMOS with
* V_GS = 0 leaks about 10 nA at fast_hot (4 mV/us on the capacitor), so the NMOS next to the
* capacitor is held at V_GS = -out instead, and only the PMOS at V_SG = 0 leaks into out.
XM3 in en tee vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u keeps the corner above 0.68 MHz at slow_cold; long L against leakage
XM4 in enb tee vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries the upper part of the 0.35 to 0.9 V range
XM5 tee en mid vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 tee enb mid vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 tee late vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-up while holding, outruns the leakage of XM3
XW1 tee vss cparasitic c=2f
XW2 mid vss cparasitic c=2f

* LOW-PASS
XR1 mid out vss rppd w=0.5u l=115u b=0 m=1 ; about 58 kOhm, with the gates about 67 kOhm in all at tt
XC1 out vss cap_cmim w=38u l=38u ; 2.2 pF, corner near 1.1 MHz at tt and the hold capacitor
XW3 out vss cparasitic c=5f
.ends dcoc_lpf
