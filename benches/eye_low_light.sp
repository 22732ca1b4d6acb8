* eye_low_light: 0 to 10 uA PRBS-7 at 1.25 Gb/s, 20 mVpp 100 MHz supply ripple, code 4
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice
.include build/stimuli/prbs7_1g25_low.inc

* SUPPLY WITH RIPPLE
Vsup sup 0 dc {vdd} sin({vdd} 10m 100meg)
Rsup sup vdd 0.1

* RECEIVER
* in the offset bench's order, so that a mismatch sample draws the same devices alike
Xfe pd in vpd vdd 0 frontend
Xrx in out_p out_n t0 t1 t2 en down vpd vdd 0 juniper_rx
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1
Xdown down vdd 0 pin level=0
Xen en vdd 0 pin level=1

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
let vos_5ua_mv = (v(out_p)-v(out_n))*1000
print vos_5ua_mv
save v(out_p) v(out_n)
tran 10p 325n 0 10p
wrdata eye.dat v(out_p) v(out_n)
.endc
.end
