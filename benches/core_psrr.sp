* core_psrr: supply to differential output of rx_core alone, 20 and 120 uA, codes 0 and 7
.include benches/frontend.inc
.include spice/outbuf.spice
.include spice/bias.spice
.include spice/juniper_rx.spice
.include spice/pdbias.spice
.param code_bit=0 iphoto=20u

* SUPPLY
Vsup sup 0 dc {vdd} ac 1
Rsup sup vdd 0.1

* CORE WITH ITS FRONT END AND NEXT STAGE
Iphoto vpd pd dc {iphoto}
Xfe pd in vpd vdd 0 frontend
Xcore in rep cn cp sg pg t0 t1 t2 vpd vdd 0 rx_core
XPDB vpd 0 vdd 0 pdbias
XPED pg vdd 0 pedestal
XDUP vdd rep 0 diodevdd_2kv
XDDN vdd rep 0 diodevss_2kv
XBN cn out_n nb vdd 0 outbuf
XBP cp out_p nb vdd 0 outbuf
XBIAS nb vdd 0 bias
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level={code_bit}
Xt1 t1 vdd 0 pin level={code_bit}
Xt2 t2 vdd 0 pin level={code_bit}

* SINK GATE SERVO
* The bench stands in for the offset loop at DC only: 1 mS into 1 F nulls cp - cn at the
* operating point and holds the sink gate to vss, as the loop filter does, above 1 mHz.
Gservo 0 sg cp cn 1m
Cservo sg 0 1
Rservo sg 0 1g

.nodeset v(out_p)=0.3 v(out_n)=0.3 v(sg)=0.6
.control
set num_threads=1
foreach current 20u 120u
  foreach bit 0 1
    alterparam iphoto=$current
    alterparam code_bit=$bit
    reset
    op
    echo "* operating point" >> rails.txt
    print all >> rails.txt
    ac dec 20 1k 200meg
    let gain = db((v(cp)-v(cn))/v(vdd))
    meas ac gain_db max gain
    print gain_db
    destroy
  end
end
.endc
.end
