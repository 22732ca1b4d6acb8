* SUPPLY
Vsup sup 0 dc {vdd} ac 1
Rsup sup vdd 0.1

* PHOTODIODE CATHODE
* Bonded to vpd, as the datasheet asks. rlink and rquiet move it to a quiet board net at vdd's DC
* level instead, which must still leave the replica and the photodiode alike enough.
.param rlink=1m rquiet=1e12
Rlink cathode vpd {rlink}
Rquiet cathode quiet {rquiet}
Vquiet quiet 0 dc {vdd}

* RECEIVER
Iphoto cathode pd dc {iphoto}
Xfe pd in cathode vdd 0 frontend
Xrx in out_p out_n t0 t1 t2 en down vpd vdd 0 juniper_rx
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level={code_bit}
Xt1 t1 vdd 0 pin level={code_bit}
Xt2 t2 vdd 0 pin level={code_bit}
Xdown down vdd 0 pin level=0
Xen en vdd 0 pin level=1

* Outputs near their level, because the solver can land on a false point above vdd, and the loop's
* nodes near theirs, because it can also land on one with the sink gate far below vss.
.nodeset v(xrx.vdds)={vdd} v(out_p)=0.3 v(out_n)=0.3 v(xrx.sg)=0.62 v(xrx.ao)=0.62 v(xrx.xamp.zero)=0.62
