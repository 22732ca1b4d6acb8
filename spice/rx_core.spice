.subckt rx_core in rep cn cp sg nb t0 t1 t2 vdd vss

* TIA PAIR
* separate instances so that each half draws its own mismatch
XTM in tm t0 t1 t2 vdd vss tia
XTD rep td t0 t1 t2 vdd vss tia

* INPUT REPLICA
* the dummy input sees the main input's capacitance rail by rail: photodiode to vdd, pad to vss;
* the ESD pair's replica diodes sit on rep in juniper_rx, because Magic does not extract ESD devices
XCPD vdd rep cap_cmim w=8.16u l=8.16u
XCPAD rep vss cap_cmim w=5.16u l=5.16u

* OFFSET SINK
* L 1 um for matching and low V_T; W 16 um keeps V_DS 50 mV above V_DSAT at 130 uA at slow_cold
XMS in sg ss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
* 1.5 kOhm of degeneration flattens the sink transconductance, and so the loop gain, over 10 to 130 uA
XRS ss vss vss rppd w=1u l=5.7u

* PEDESTAL
* unit copy of the bias reference, about 10 uA, so the loop can null an offset of either sign at zero light
XMP rep nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* CTLE PAIR
XCM tm cn vdd vss ctle
XCD td cp vdd vss ctle
.ends rx_core
