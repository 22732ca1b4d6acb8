kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "transimpedance"
figure = "trim.zt_dbohm"
min = 59
max = 61
unit = "dBOhm"

[[spec]]
name = "bandwidth"
figure = "trim.bw_ghz"
min = 0.9
unit = "GHz"

[[spec]]
name = "input_noise"
figure = "trim.noise_uarms"
max = 0.6
unit = "uArms"

[[spec]]
name = "eye_snr"
figure = "eye.snr"
min = 8

[[spec]]
name = "supply_rejection"
figure = "psrr.gain_db"
max = -20
unit = "dB"
samples = 3

[[spec]]
name = "supply_rejection_quiet_cathode"
figure = "psrr.gain_quiet_db"
max = -20
unit = "dB"
samples = 3

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -12
max = 12
unit = "mV"
samples = 3
statistic = "3sigma"

[[spec]]
name = "power"
figure = "eye.power_mw"
max = 15
unit = "mW"
corners = ["tt"]

[[spec]]
name = "function"
figure = "eye.bit_errors"
max = 0

[[spec]]
name = "tia_phase_margin"
figure = "stability.tia_pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "ctle_phase_margin"
figure = "stability.ctle_pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "dcoc_phase_margin"
figure = "stability.dcoc_pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 20
unit = "us"

[[spec]]
name = "pd_supply_current"
figure = "pd.pd_supply_ua"
max = 5
unit = "uA"
corners = ["fast_hot"]
reason = "typed case"

[[spec]]
name = "pd_wake_settle"
figure = "pd.settle_us"
max = 20
unit = "us"
corners = ["fast_hot", "slow_cold"]
reason = "typed case"

[[spec]]
name = "model_bandwidth"
figure = "model.bw_error_pct"
min = -10
max = 10
unit = "%"

[[spec]]
name = "model_prbs15_eye"
figure = "model.prbs15_height_mv"
min = 0
unit = "mV"
stretch = true

[[spec]]
name = "transimpedance_slow_hot"
figure = "trim.zt_dbohm"
min = 59
max = 61
unit = "dBOhm"
corners = ["slow_cold"]
at = {temp = 85}
