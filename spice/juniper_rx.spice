.subckt juniper_rx in out_p out_n t0 t1 t2 dcoc_en vdd vss

* SIGNAL PATH
XCORE in rep cn cp sg nb t0 t1 t2 vdd vss rx_core

* REPLICA OF THE ESD PAIR
* the dummy input's copy of the pad's diodes, kept out of the drawn core
XDUP vdd rep vss diodevdd_2kv
XDDN vdd rep vss diodevss_2kv
XBN cn out_n nb vdd vss outbuf
XBP cp out_p nb vdd vss outbuf

* OFFSET LOOP
* 20 kOhm isolation keeps the op-amp's input capacitance off the outputs
XRIP out_p ap vss rppd w=0.5u l=38u
XRIN out_n an vss rppd w=0.5u l=38u
XAMP ap an ao nb vdd vss dcoc_amp
XLPF ao sg dcoc_en vdd vss dcoc_lpf

* BIAS
XBIAS nb vdd vss bias

* WIRE LOADS
XW0 cn vss cparasitic c=15f
XW1 cp vss cparasitic c=15f
XW2 ap vss cparasitic c=10f
XW3 an vss cparasitic c=10f
XW4 ao vss cparasitic c=10f
XW5 sg vss cparasitic c=30f
XW6 nb vss cparasitic c=40f
.ends juniper_rx
