* offset: differential output with 100 uA DC photocurrent, loop on, code 4; also 0 and 5 uA
.include benches/frontend.inc
.include spice/rx_core.spice
.include spice/juniper_rx.spice

Vsup vdd 0 dc {vdd}
Iphoto vpd pd dc 100u
Xfe pd in vpd vdd 0 frontend
Xrx in out_p out_n t0 t1 t2 en down vpd vdd 0 juniper_rx
Xload out_p out_n 0 outload
Xt0 t0 vdd 0 pin level=0
Xt1 t1 vdd 0 pin level=0
Xt2 t2 vdd 0 pin level=1
Xdown down vdd 0 pin level=0
Xen en vdd 0 pin level=1

* SINK CURRENT
* a copy of the sink's degeneration resistor at about the sink's current reads its value at this corner
Iref 0 ref dc 30u
XRref ref 0 0 rppd w=1u l=4.6u

* Outputs near their level, because the solver can land on a false point above vdd, and the loop's
* nodes near theirs, because it can also land on one with the sink gate far below vss.
.nodeset v(xrx.vdds)={vdd} v(out_p)=0.3 v(out_n)=0.3 v(xrx.sg)=0.62 v(xrx.ao)=0.62 v(xrx.xamp.zero)=0.62

.control
set num_threads=1

* 100 UA
op
echo "* operating point" >> rails.txt
print all >> rails.txt
let vos_mv = (v(out_p)-v(out_n))*1000
print vos_mv
let level_v = (v(out_p)+v(out_n))/2
print level_v

* 0 UA
alter iphoto dc=0
op
echo "* operating point" >> rails.txt
print all >> rails.txt
let vos_0ua_mv = (v(out_p)-v(out_n))*1000
print vos_0ua_mv
let sink_0ua_ua = v(xrx.xcore.ss)/v(ref)*30
print sink_0ua_ua
* the op-amp's output stage above PSP's V_DSAT, at the bottom of the sink's range
let margin = v(xrx.ao) - @n.xrx.xamp.xm8.nsg13_lv_nmos[vdss]
let upper = v(vdd) - v(xrx.ao) - @n.xrx.xamp.xm9.nsg13_lv_pmos[vdss]
if upper < margin
  let margin = upper
end
let stage_0ua_mv = margin*1000
print stage_0ua_mv

* 5 UA
alter iphoto dc=5u
op
echo "* operating point" >> rails.txt
print all >> rails.txt
let vos_5ua_mv = (v(out_p)-v(out_n))*1000
print vos_5ua_mv

* 120 UA
* and at the top of the sink's range
alter iphoto dc=120u
op
echo "* operating point" >> rails.txt
print all >> rails.txt
let margin = v(xrx.ao) - @n.xrx.xamp.xm8.nsg13_lv_nmos[vdss]
let upper = v(vdd) - v(xrx.ao) - @n.xrx.xamp.xm9.nsg13_lv_pmos[vdss]
if upper < margin
  let margin = upper
end
let stage_120ua_mv = margin*1000
print stage_120ua_mv
.endc
.end
