* psrr: supply to differential output, loop on, codes 0 and 7 at 20 and 120 uA
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice
.param code_bit=0 iphoto=20u

* SUPPLY
Vsup sup 0 dc {vdd} ac 1
Rsup sup vdd 0.1

* RECEIVER
Iphoto vdd pd dc {iphoto}
Xfe pd in vdd 0 frontend
Xrx in out_p out_n t0 t1 t2 en vdd 0 juniper_rx
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level={code_bit}
Xt1 t1 vdd 0 pin level={code_bit}
Xt2 t2 vdd 0 pin level={code_bit}
Xen en vdd 0 pin level=1

* outputs near their level, because the solver can land on a false point above vdd
.nodeset v(out_p)=0.3 v(out_n)=0.3

.control
set num_threads=1
save v(out_p) v(out_n) v(vdd)
foreach current 20u 120u
  foreach bit 0 1
    alterparam iphoto=$current
    alterparam code_bit=$bit
    reset
    op
    let outside = (v(out_p) lt 0) + (v(out_p) gt v(vdd)) + (v(out_n) lt 0) + (v(out_n) gt v(vdd))
    if outside > 0
      echo "operating point outside the rails"
      quit 1
    end
    ac dec 20 1k 200meg
    let gain = db((v(out_p)-v(out_n))/v(vdd))
    wrdata gain_{$bit}{$bit}{$bit}_{$current}.dat gain
    meas ac gain_db max gain
    echo "# code $bit$bit$bit at $current"
    print gain_db
    destroy
  end
end
.endc
.end
