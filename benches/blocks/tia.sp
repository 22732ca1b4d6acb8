* tia: transimpedance, bandwidth and output level at code 4, loaded by the CTLE
.include benches/frontend.inc
.include spice/tia.spice
.include spice/ctle.spice
.include spice/outbuf.spice
.include spice/bias.spice

* SUPPLY
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1

* TIA AT CODE 4
* no DC light, because in the receiver the offset sink takes the average photocurrent
Iphoto vdd pd dc 0 ac 1
Xfe pd in vdd vdd 0 frontend
Xtia in out t0 t1 t2 vdd 0 tia
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1

* NEXT STAGES
Xctle out ctle_out vdd 0 ctle
Xbuf ctle_out buf_out nb vdd 0 outbuf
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
let zt = vdb(out)
let zt_ref = -1e30
meas ac zt_ref find zt at=50meg
let floor = zt_ref - 3
let bw = -1e30
meas ac bw when zt=floor fall=1
if (zt_ref < -1e29) | (bw < -1e29)
  echo "a measure failed"
  quit 1
end

* FIGURES
let zt_dbohm = zt_ref
let bw_ghz = bw / 1e9
print zt_dbohm
print bw_ghz
.endc
.end
