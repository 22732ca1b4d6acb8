* ctle: low-frequency gain, boost and output level, driven by a TIA and loaded by an outbuf
.include benches/frontend.inc
.include spice/tia.spice
.include spice/ctle.spice
.include spice/outbuf.spice
.include spice/bias.spice

* SUPPLY
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1

* SOURCE
* a TIA at code 4 sets the input level and source impedance; the gain is taken from the CTLE's own input
Iphoto vdd pd dc 0 ac 1
Xfe pd pad vdd vdd 0 frontend
Xtia pad in t0 t1 t2 vdd 0 tia
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1

* CTLE AND LOAD
Xctle in out vdd 0 ctle
Xbuf out buf_out nb vdd 0 outbuf
Xbias nb vdd 0 bias
Cload buf_out 0 50f

.control
set num_threads=1
op
echo "* operating point" >> rails.txt
print all >> rails.txt
save v(in) v(out) v(vdd)
let out_level_v = v(out)
print out_level_v

ac dec 50 1meg 20g
let gain = vdb(out) - vdb(in)
let lf = -1e30
meas ac lf find gain at=50meg
let top = -1e30
meas ac top max gain from=50meg to=20g
let top_at = -1e30
meas ac top_at max_at gain from=50meg to=20g
if (lf < -1e29) | (top < -1e29) | (top_at < -1e29)
  echo "a measure failed"
  quit 1
end

* FIGURES
let lf_gain_db = lf
let boost_db = top - lf
let boost_ghz = top_at / 1e9
print lf_gain_db
print boost_db
print boost_ghz
.endc
.end
