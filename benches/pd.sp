* pd: loop frozen at 100 uA, 200 us powered down without light, then woken at 100 uA with dcoc_en still low
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice

* SUPPLIES
* The pad's ESD pair has a supply of its own, so that Vsup carries the macro's current alone.
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1
Vpad vpad 0 dc {vdd}

* RECEIVER
* The light goes out as pd rises and returns 1 us after its release, when the feed is on again: an
* ideal current source in an unbiased photodiode would drive the cathode far below vss, which the
* diode's own junction prevents in a real one.
Iphoto vpd pd pwl(0 100u 4u 100u 4.0001u 0 205u 0 205.0001u 100u)
Xfe pd in vpd vpad 0 frontend
Xrx in out_p out_n t0 t1 t2 en down vpd vdd 0 juniper_rx
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1

* CONTROL PINS
* dcoc_en falls at 2 us and stays low; pd is high from 4 to 204 us; 50 ps edges through 1 kOhm
Ven ens 0 pwl(0 {vdd} 2u {vdd} 2.00005u 0)
Ren ens en 1k
Vdown downs 0 pwl(0 0 4u 0 4.00005u {vdd} 204u {vdd} 204.00005u 0)
Rdown downs down 1k

.nodeset v(xrx.vdds)={vdd} v(out_p)=0.3 v(out_n)=0.3 v(xrx.sg)=0.62 v(xrx.ao)=0.62 v(xrx.xamp.zero)=0.62

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(en) v(down) v(xrx.en) v(xrx.vdds) v(xrx.sg) v(vpd) v(xrx.xctl.wake) i(vsup) i(vpad)
tran 50n 274u
wrdata pd.dat v(out_p) v(out_n) v(xrx.en) v(xrx.vdds) v(xrx.sg) v(vpd) v(xrx.xctl.wake) i(vsup)

* SUPPLY CURRENT
* over the last 50 us of the power-down; a failed measure leaves the figure unprinted
meas tran supply avg i(vsup) from=154u to=204u
meas tran pad avg i(vpad) from=154u to=204u
meas tran level_p avg v(out_p) from=154u to=204u
meas tran level_n avg v(out_n) from=154u to=204u
let pd_supply_ua = -supply * 1e6
let pd_pad_ua = -pad * 1e6
let pd_out_p_mv = level_p * 1e3
let pd_out_n_mv = level_n * 1e3
print pd_supply_ua pd_pad_ua pd_out_p_mv pd_out_n_mv

* WAKE
* the loop's own enable, from the release of pd until the timer lets dcoc_en rule again
meas tran wake_end when v(xrx.en)=0.5 fall=1 from=205u
let wake_us = (wake_end - 204e-6) * 1e6
print wake_us
.endc
.end
