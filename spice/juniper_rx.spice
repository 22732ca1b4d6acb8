.subckt pedestal pg vdd vss

* V_GS OVER R
* The pedestal must cover the chain's offset at 1.08 V, so it is referred to the V_GS of XB across
* XRF instead of to vdd. The stack is fed from the reference's own mirror, and XRS only starts it.
XRS vdd st vss rhigh w=0.5u l=300u b=0 m=1 ; about 0.8 MOhm, 0.6 uA, so the loop has no state at zero current
XPS st pr vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; feeds the stack with a copy of the output
XA st st sm vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; level shift, equal to XF so their V_GS cancel
XB sm sm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u/1u at 5 uA: its V_GS over rppd stays within 5 % over the corners
XF pr st sf vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XRF sf vss vss rppd w=0.5u l=160u b=0 m=1 ; about 83 kOhm, 4.6 uA
XPD pr pr vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; wide, so the follower keeps 0.2 V of V_DS at slow_cold
XW1 st vss cparasitic c=2f
XW2 pr vss cparasitic c=2f

* OUTPUT
XPO pn pr vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XND pn pn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of the pedestal in rx_core
* 500 kOhm and 1 pF keep the reference's noise and the supply's ripple off the dummy input above 300 kHz
XRG pn pg vss rhigh w=0.5u l=184u b=0 m=1
XCG pg vss cap_cmim w=26u l=26u
XW3 pn vss cparasitic c=2f
XW4 pg vss cparasitic c=5f
.ends pedestal

.subckt juniper_rx in out_p out_n t0 t1 t2 dcoc_en pd vpd vdd vss

* POWER SWITCH
* Every block but the control and pdbias runs from vdds, so one header turns their currents off.
* At ss, 1.08 V, 0 C the chain's bandwidth falls about 3 % for 10 mV less supply, so the header
* drops 3 mV there (2.2 mA) and 16 mV at fast_hot (13.2 mA). L 0.3 um gives the least leakage for
* its resistance, and the macro draws 0.72 uA with pd high at fast_hot.
XHDR vdds gate vdd vdd sg13_lv_pmos w=4000u l=0.3u ng=200 as=717p ad=710p ps=4391u pd=4200u
XCTL pd dcoc_en nb gate down en vdd vss pdctl

* SIGNAL PATH
XCORE in rep cn cp sg pg t0 t1 t2 vpd vdds vss rx_core

* REPLICA OF THE ESD PAIR
* the dummy input's copy of the pad's diodes, kept out of the drawn core
XDUP vdd rep vss diodevdd_2kv
XDDN vdd rep vss diodevss_2kv
XBN cn out_n nb vdds vss outbuf
XBP cp out_p nb vdds vss outbuf

* POWER-DOWN LEVEL
* the outputs at vss, and the op-amp's output, so the held sink gate drains through the open hold gate
XZP out_p down vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZN out_n down vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZA ao down vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OFFSET LOOP
* 20 kOhm isolation keeps the op-amp's input capacitance off the outputs
XRIP out_p rp vss rppd w=0.5u l=38u
XRIN out_n rn vss rppd w=0.5u l=38u
XAMP ap an ao nb vdds vss dcoc_amp
XLPF ao sg en vdds vss dcoc_lpf

* PARKING
* While the loop holds, the op-amp's inputs keep their last levels on XCP and XCN, and XCF feeds its
* output back to the inverting input, so it holds its output at the held sink gate, offset included.
XSP rp en ap vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal gates, so their charge lands as common mode
XSN rn en an vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP ap vss cap_cmim w=26u l=26u ; 1 pF, equal to XCN and XCF together
XCN an vss cap_cmim w=24.5u l=24.5u
* 0.1 pF gives a parked loop gain of 0.09 times the op-amp's. A larger one couples the outputs'
* common-mode ripple into ao while the loop is closed, and 0.5 pF cost 3 dB of supply rejection.
XCF ao an cap_cmim w=8.2u l=8.2u

* BIAS
XBIAS nb vdds vss bias
XPED pg vdds vss pedestal

* PHOTODIODE BIAS
* The cathode bonds to vpd, and the replica's photodiode capacitor returns there too, so the ripple
* left on vpd reaches both inputs alike. The feed opens with the header.
XPDB vpd gate vdd vss pdbias

* WIRE LOADS
XW0 cn vss cparasitic c=15f
XW1 cp vss cparasitic c=15f
XW2 ap vss cparasitic c=10f
XW3 an vss cparasitic c=10f
XW4 ao vss cparasitic c=10f
XW5 sg vss cparasitic c=30f
XW6 nb vss cparasitic c=40f
XW7 pg vss cparasitic c=20f
XW8 rp vss cparasitic c=5f
XW9 rn vss cparasitic c=5f
XW10 vdds vss cparasitic c=50f
.ends juniper_rx
