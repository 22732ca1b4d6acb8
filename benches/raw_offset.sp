* raw_offset: the chain's offset referred to the input, with the sink and pedestal off and a bench servo at the main input
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/outbuf.spice
.include spice/bias.spice
.include spice/pdbias.spice

* SUPPLY
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1

* CORE AND BUFFERS
Xfe pd in vpd vdd 0 frontend
Xcore in rep cn cp sg pg t0 t1 t2 vpd vdd 0 rx_core
XPDB vpd 0 vdd 0 pdbias
XDUP vdd rep 0 diodevdd_2kv
XDDN vdd rep 0 diodevss_2kv
XBN cn out_n nb vdd 0 outbuf
XBP cp out_p nb vdd 0 outbuf
XBIAS nb vdd 0 bias
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1
Rsg sg 0 1k
Rpg pg 0 1k

* SERVO
* The bench stands in for the offset loop and the photodiode: a current at the main input, 1 uA per
* mV of output, nulls out_p - out_n. Positive is sunk from the input, as the sink would.
Gerror 0 servo out_p out_n 1m
Rservo servo 0 1meg
Gservo in 0 servo 0 1m

.nodeset v(out_p)=0.3 v(out_n)=0.3
.control
set num_threads=1
op
echo "* operating point" >> rails.txt
print all >> rails.txt
if abs(v(out_p) - v(out_n)) > 1e-4
  echo "the servo does not null the output"
  quit 1
end
let raw_ua = v(servo)*1e3
print raw_ua
.endc
.end
