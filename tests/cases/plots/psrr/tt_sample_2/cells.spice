* The cells of bench psrr
* rx_core, extracted by Magic
.subckt rx_core in vdd vss
.ends rx_core
