* dcoc_lpf: corner frequency over the sink-gate range, and hold droop with en low
.include spice/dcoc_lpf.spice
.param level=0.6

* SUPPLY
Vsup sup 0 dc {vdd}
Rsup sup vdd 0.1

* SOURCE
* in the transient the input falls to 0 V after the hold begins
Vin src 0 dc {level} ac 1 pwl(0 {level} 2.5u {level} 2.6u 0)
Rsrc src in 1k

* ENABLE
* high for the operating point and AC, low from 2 us in the transient, 50 ps edges through 1 kOhm
Ven en_src 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.00005u 0)
Ren en_src en 1k

* FILTER AND LOAD
Xlpf in out en vdd 0 dcoc_lpf
Cgate out 0 100f

.control
set num_threads=1
let corner_least = 1e30

* CORNER
* the sink gate spans 0.35 to 0.9 V over the corners and 0 to 120 uA
foreach level_value 0.35 0.6 0.9
  alterparam level = $level_value
  reset
  op
  echo "* operating point" >> rails.txt
  print all >> rails.txt
  ac dec 50 10k 100meg
  let gain = vdb(out) - vdb(in)
  let lf = -1e30
  meas ac lf find gain at=10k
  let floor = lf - 3
  let corner = -1e30
  meas ac corner when gain=floor fall=1
  if (lf < -1e29) | (corner < -1e29)
    echo "a measure failed"
    quit 1
  end
  if corner < corner_least
    let corner_least = corner
  end
end
let corner_mhz = corner_least / 1e6
print corner_mhz

* HOLD
* held at 0.35 V, where the leakage from vdd into the capacitor is largest
alterparam level = 0.35
reset
tran 5n 8u
let early = -1e30
meas tran early find v(out) at=3u
let late = -1e30
meas tran late find v(out) at=7u
if (early < -1e29) | (late < -1e29)
  echo "a measure failed"
  quit 1
end
if (early < 0) | (early > v(vdd)[0]) | (late < 0) | (late > v(vdd)[0])
  echo "held level outside the rails"
  quit 1
end
let droop_mv_per_us = (late - early) * 1000 / 4
print droop_mv_per_us
.endc
.end
