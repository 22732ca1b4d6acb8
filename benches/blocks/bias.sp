* bias: reference current at the corner's supply, and its change from 1.08 to 1.32 V over its value at 1.2 V
.include spice/bias.spice
.include spice/outbuf.spice
.include spice/dcoc_amp.spice

* SUPPLY
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1
Vmeter vdd vdd_bias 0

* REFERENCE
Xbias nb vdd_bias 0 bias

* MIRRORS
* the blocks that copy nb: both buffers and the op-amp, at their usual levels
Vlevel level 0 dc 0.6
Rbuf_n level in_n 1k
Rbuf_p level in_p 1k
Xbuf_n in_n out_n nb vdd 0 outbuf
Xbuf_p in_p out_p nb vdd 0 outbuf
Cload_n out_n 0 50f
Cload_p out_p 0 50f
* the op-amp as a follower at the buffers' output level, so its output stays off the rails
Vcm cm 0 dc 0.3
Rinp cm inp 20k
Xamp inp amp_out amp_out nb vdd 0 dcoc_amp
.nodeset v(amp_out)=0.3 v(xamp.zero)=0.3

.control
set num_threads=1
op
echo "* operating point" >> rails.txt
print all >> rails.txt
let i_ref_ua = i(vmeter) * 1e6
print i_ref_ua

dc Vsup 1.08 1.32 0.01
let current = i(vmeter)
let low = -1e30
meas dc low find current at=1.08
let middle = -1e30
meas dc middle find current at=1.2
let high = -1e30
meas dc high find current at=1.32
if (low < -1e29) | (middle < -1e29) | (high < -1e29)
  echo "a measure failed"
  quit 1
end

* FIGURES
let i_ref_vdd_pct = (high - low) / middle * 100
print i_ref_vdd_pct
.endc
.end
