* dcoc_amp: open-loop gain, unity-gain frequency and phase margin, loaded by the dcoc_lpf
.include benches/frontend.inc
.include spice/dcoc_amp.spice
.include spice/dcoc_lpf.spice
.include spice/bias.spice
.param cm=0.15 level=0.6

* SUPPLY
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1

* INPUTS
* both through the 20 kOhm isolation of the receiver, at the output level of the buffers
Vcm src 0 dc {cm} ac 1
Rinp src inp 20k
Rinn fb inn 20k

* DC FEEDBACK
* the inductor closes the loop at DC only; the offset source puts the output at the sink-gate level
Vshift out shifted dc {level - cm}
Lfb shifted fb 1meg
Cfb fb 0 1

* AMPLIFIER AND LOAD
Xamp inp inn out nb vdd 0 dcoc_amp
Xbias nb vdd 0 bias
Xlpf out gate en vdd 0 dcoc_lpf
Xen en vdd 0 pin level=1
Cgate gate 0 100f

* without a start near the answer the operating point meets a singular matrix at the Miller zero node
.nodeset v(out)={level} v(gate)={level} v(xamp.zero)={level}

.control
set num_threads=1
let gain_least = 1e30
let gbw_least = 1e30
let pm_least = 1e30

* INPUT LEVELS
* the lower and upper end of the output range, 0.15 and 0.45 V
foreach cm_value 0.15 0.45
  alterparam cm = $cm_value
  reset
  op
  echo "* operating point" >> rails.txt
  print all >> rails.txt
  if abs(v(inp) - v(inn)) > 0.01
    echo "the DC loop does not hold the output at its level"
    quit 1
  end

  ac dec 20 10m 1g
  let open = v(out) / (v(inp) - v(inn))
  let mag = db(open)
  let phase = 180 / pi * cph(open)
  let low = -1e30
  meas ac low find mag at=0.1
  let unity = -1e30
  meas ac unity when mag=0 fall=1
  if (low < -1e29) | (unity < -1e29)
    echo "a measure failed"
    quit 1
  end
  let at_unity = -1e30
  meas ac at_unity find phase at=unity
  if at_unity < -1e29
    echo "a measure failed"
    quit 1
  end
  let margin = 180 + at_unity
  if low < gain_least
    let gain_least = low
  end
  if unity < gbw_least
    let gbw_least = unity
  end
  if margin < pm_least
    let pm_least = margin
  end
end

* FIGURES
* the least of the two input levels
let dc_gain_db = gain_least
let gbw_khz = gbw_least / 1e3
let pm_deg = pm_least
print dc_gain_db
print gbw_khz
print pm_deg
.endc
.end
