* startup: supply ramp in 1 us with 100 uA and the loop on, then a 22 us freeze with the light moved, and a re-enable
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice

* SUPPLY RAMP
Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 0.1

* RECEIVER
* 100 uA, moved to 40 uA from 27 to 42 us while the loop is frozen
Iphoto vpd pd pwl(0 100u 27u 100u 27.1u 40u 42u 40u 42.1u 100u)
Xfe pd in vpd vdd 0 frontend
Xrx in out_p out_n t0 t1 t2 en down vpd vdd 0 juniper_rx
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1
Xdown down vdd 0 pin level=0

* LOOP ENABLE
* follows the supply ramp, low from 25 to 47 us, 50 ps edges through 1 kOhm
Ven end 0 pwl(0 0 1u {vdd} 25u {vdd} 25.00005u 0 47u 0 47.00005u {vdd})
Ren end en 1k

* 100 pA and 1 fC tolerances: with the defaults ngspice stalls near 0.7 V of the ramp at fast_hot
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(en)
tran 10n 72u 0 10n uic
wrdata startup.dat v(out_p) v(out_n) v(en)
.endc
.end
