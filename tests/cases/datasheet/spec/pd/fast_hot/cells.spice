* The cells of bench pd
* rx_core, extracted by Magic
.subckt rx_core in rep cn cp sg pg t0 t1 t2 vdd vss
.ends rx_core
