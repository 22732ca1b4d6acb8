.subckt bias nb vdd vss
XR1 vdd nb vss rppd w=0.5u l=173u b=0 m=1 ; about 90 kOhm, sets 10 uA with nb near 0.32 V at tt
XM1 nb nb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; reference, 4 fingers of 2u/1u at 2.5 uA each; long L for mirror accuracy
XW1 nb vss cparasitic c=5f ; resistor fold and route to the mirrors
.ends bias
