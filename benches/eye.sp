* eye: 10 uApp PRBS-7 at 1.25 Gb/s on 20 uA, 20 mVpp 100 MHz supply ripple, code 4
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice
.include build/stimuli/prbs7_1g25.inc

* SUPPLY WITH RIPPLE
Vsup sup 0 dc {vdd} sin({vdd} 10m 100meg)
Rsup sup vdd 0.1

* RECEIVER
Xfe pd in vpd vdd 0 frontend
Xrx in out_p out_n t0 t1 t2 en down vpd vdd 0 juniper_rx
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1
Xdown down vdd 0 pin level=0
Xen en vdd 0 pin level=1

* NOISE INPUT
* zero-valued source at the diode, only to name the input of the noise analysis
Inoise vdd pd dc 0 ac 1

* Outputs near their level, because the solver can land on a false point above vdd, and the loop's
* nodes near theirs, because it can also land on one with the sink gate far below vss.
.nodeset v(xrx.vdds)={vdd} v(out_p)=0.3 v(out_n)=0.3 v(xrx.sg)=0.62 v(xrx.ao)=0.62 v(xrx.xamp.zero)=0.62
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "* operating point" >> rails.txt
print all >> rails.txt

* OUTPUT LEVEL
* the follower sinks must keep 50 mV of V_DS above V_DSAT, taken as the model's vdss
let out_level_v = (v(out_p) + v(out_n)) / 2
let sink_p_mv = (@n.xrx.xbp.xm2.nsg13_lv_nmos[vds] - @n.xrx.xbp.xm2.nsg13_lv_nmos[vdss]) * 1000
let sink_n_mv = (@n.xrx.xbn.xm2.nsg13_lv_nmos[vds] - @n.xrx.xbn.xm2.nsg13_lv_nmos[vdss]) * 1000
let sink_margin_mv = min(sink_p_mv, sink_n_mv)
print out_level_v sink_margin_mv
noise v(out_p,out_n) Inoise dec 25 1meg 6g
setplot noise1
wrdata noise.dat onoise_spectrum
save v(out_p) v(out_n) i(vsup) v(sup)
* 10 ps steps, 80 a bit: the extracted core has a device for every finger, and 4 ps steps took 11 minutes
tran 10p 325n 0 10p
wrdata eye.dat v(out_p) v(out_n)
let psup = -i(vsup)*v(sup)
meas tran pavg avg psup from=20n to=325n
let power_mw = pavg*1000
print power_mw
.endc
.end
