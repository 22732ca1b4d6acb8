* pdbias: cathode bias at 0, 120 uA and 1.1 mA, filter corner and supply ripple at 200 MHz
.include spice/pdbias.spice
.param photo=0

* SUPPLY
Vsup sup 0 dc {vdd} ac 1
Rsup sup vdd 0.1

* BIAS
Xpdbias vpd 0 vdd 0 pdbias

* PHOTODIODE AND TIA INPUT
* the main photodiode and the dummy input's replica both return to vpd
Vinput input_level 0 dc 0.55
Rinput input_level input 100
Cpd vpd input 100f
Crep vpd input 100f
Iphoto vpd input dc {photo}

.control
set num_threads=1
set photos = ( 0 120u 1.1m )
* The figures are made here, before the first analysis, so that they outlive the plots of the loop.
let vpd_0ua_v = -1e30
let vpd_120ua_v = -1e30
let vpd_1ma1_v = -1e30
let leakage_ua = -1e30
let corner_highest = -1e30
let ripple_highest = -1e30

* CURRENTS
foreach run 1 2 3
  alterparam photo = $photos[$run]
  reset
  save all @n.xpdbias.xmc.nsg13_lv_pmos[ige]
  op
  echo "* operating point" >> rails.txt
  print all >> rails.txt
  let level = v(vpd)
  let leakage = abs(@n.xpdbias.xmc.nsg13_lv_pmos[ige])
  if $run = 1
    let vpd_0ua_v = level
  end
  if $run = 2
    let vpd_120ua_v = level
    let leakage_ua = leakage * 1e6
  end
  if $run = 3
    let vpd_1ma1_v = level
  end

  * At 1.1 mA the low-frequency gain is above 0 dB, since the feed's drive rises with vdd, so the
  * corner is taken 3 dB below the gain at 100 kHz rather than below 0 dB.
  ac dec 50 100k 1g
  let gain = vdb(vpd) - vdb(vdd)
  let lf = -1e30
  meas ac lf find gain at=100k
  let floor = lf - 3
  let corner = -1e30
  meas ac corner when gain=floor fall=1
  let ripple = -1e30
  meas ac ripple find gain at=200meg
  if (lf < -1e29) | (corner < -1e29) | (ripple < -1e29)
    echo "a measure failed"
    quit 1
  end
  if corner > corner_highest
    let corner_highest = corner
  end
  if ripple > ripple_highest
    let ripple_highest = ripple
  end
end

* FIGURES
if (vpd_0ua_v < -1e29) | (vpd_120ua_v < -1e29) | (vpd_1ma1_v < -1e29) | (leakage_ua < -1e29)
  echo "a figure was not set"
  quit 1
end
* a model without gate current would give zero here and pass unseen
if leakage_ua <= 0
  echo "no gate current from the capacitor's model"
  quit 1
end
let corner_mhz = corner_highest / 1e6
let ripple_200mhz_db = ripple_highest
print vpd_0ua_v
print vpd_120ua_v
print vpd_1ma1_v
print corner_mhz
print ripple_200mhz_db
print leakage_ua
.endc
.end
