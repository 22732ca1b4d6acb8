.subckt rx_core in rep cn cp sg pg t0 t1 t2 vpd vdd vss

* TIA PAIR
* separate instances so that each half draws its own mismatch
XTM in tm t0 t1 t2 vdd vss tia
XTD rep td t0 t1 t2 vdd vss tia

* INPUT REPLICA
* The dummy input sees the main input's capacitance node by node: photodiode to vpd, where the
* cathode is bonded, and pad to vss. The ESD pair's replica diodes sit on rep in juniper_rx, because
* Magic does not extract ESD devices.
XCPD vpd rep cap_cmim w=8.16u l=8.16u
XCPAD rep vss cap_cmim w=5.16u l=5.16u

* OFFSET SINK
* The sink carries the photocurrent and the pedestal, 30 to 150 uA, and 8 to 175 uA in a sample with
* 4 sigma of offset. W 12 um keeps its V_DS 50 mV above V_DSAT at 175 uA at slow_cold, and L 0.5 um
* raises its V_T, so at 8 uA at fast_hot its gate still leaves the op-amp's output stage saturated.
XMS in sg ss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=3.12p ad=2.28p ps=20.9u pd=15.4u
* degeneration flattens the sink transconductance, and so the loop gain, over 30 to 150 uA
XRS ss vss vss rppd w=1u l=4.6u ; 1.2 kOhm

* PEDESTAL
* Six units of the pedestal reference's diode, about 30 uA at every corner, so the loop can null an
* offset of either sign at zero light. L 2 um puts it near gm/ID 10, since its noise adds at the input.
XMP rep pg vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=16.4u pd=12.6u

* CTLE PAIR
XCM tm cn vdd vss ctle
XCD td cp vdd vss ctle
.ends rx_core
