.subckt pdctl pd dcoc_en nb gate down en vdd vss

* PIN BUFFER
XI1N pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWITCH DRIVER
* The header turns off at once but on slowly: a weak pull-down ramps its gate, and the switched
* supply takes about 0.15 us to rise, so that its capacitance is not charged from the chip's rail
* in a few ns.
XI2N gate pdb vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P gate pdb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pull-downs of the outputs and the op-amp, with the header
XI3N down pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P down pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WAKE TIMER
* The node is held at vdd while powered down. On exit it is discharged by a copy of the bias
* reference of about 1/640, and the loop stays closed until it crosses the trigger's lower threshold.
* At power-up it starts low, so the loop follows dcoc_en, which rx_ctrl resets to 1.
XTP wake pdb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge; L 0.5 um leaks under a tenth of the discharge
XTN wake nb vss vss sg13_lv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L sets the time; L 16 um gave 14 to 18 us
XTC wake vss cap_cmim w=39u l=39u ; 2.3 pF

* TRIGGER
* Schmitt inverter, so a ramp of tens of us crosses once
XS1 sp wake vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2 woke wake sp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3 sp woke vss vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4 sn wake vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS5 woke wake sn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS6 sn woke vdd vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOOP ENABLE
* en is dcoc_en or the timer, so after a power-down the loop acquires whatever dcoc_en says
XE1N enb dcoc_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XE1P enb dcoc_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2N en enb se vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE3N se woke vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2P en enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE3P en woke vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW1 wake vss cparasitic c=3f
XW2 gate vss cparasitic c=10f
XW3 en vss cparasitic c=10f
.ends pdctl
