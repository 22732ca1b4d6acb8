* outbuf: gain, bandwidth, output level and sink margin, driven by the TIA and CTLE, loaded by 50 fF
.include benches/frontend.inc
.include spice/tia.spice
.include spice/ctle.spice
.include spice/outbuf.spice
.include spice/bias.spice

* SUPPLY
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1

* SOURCE
Iphoto vdd pd dc 0 ac 1
Xfe pd pad vdd vdd 0 frontend
Xtia pad tia_out t0 t1 t2 vdd 0 tia
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1
Xctle tia_out in vdd 0 ctle

* BUFFER AND LOAD
Xbuf in out nb vdd 0 outbuf
Xbias nb vdd 0 bias
Cload out 0 50f

.control
set num_threads=1
* PSP103 gives vdss, the drain saturation voltage at the bias point; every node is kept for the rail check
save all @n.xbuf.xm2.nsg13_lv_nmos[vds] @n.xbuf.xm2.nsg13_lv_nmos[vdss]
op
echo "* operating point" >> rails.txt
print all >> rails.txt
let out_level_v = v(out)
let sink_margin_mv = (@n.xbuf.xm2.nsg13_lv_nmos[vds] - @n.xbuf.xm2.nsg13_lv_nmos[vdss]) * 1000
print out_level_v
print sink_margin_mv

ac dec 50 1meg 20g
let gain = vdb(out) - vdb(in)
let lf = -1e30
meas ac lf find gain at=50meg
let floor = lf - 3
let bw = -1e30
meas ac bw when gain=floor fall=1
if (lf < -1e29) | (bw < -1e29)
  echo "a measure failed"
  quit 1
end

* FIGURES
let gain_db = lf
let bw_ghz = bw / 1e9
print gain_db
print bw_ghz
.endc
.end
