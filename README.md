# juniper-rx

juniper-rx is the optical receiver front end of a 1.25 Gb/s NRZ short-reach link chip, a hard macro on
IHP SG13G2 built from 1.2 V sg13_lv devices and the kit's rppd, rhigh and cap_cmim passives. A
wire-bonded photodiode drives an inductor-less inverter shunt-feedback TIA. A matched dummy TIA, whose
input copies the main input's capacitance rail by rail, makes the output pseudo-differential, so supply
ripple from a neighbouring SerDes lands in the common mode. An inverter TAS-TIS CTLE restores bandwidth,
source followers drive 50 fF per side, and a DC offset cancellation loop sinks the average photocurrent
at the TIA input. R_F has a 3-bit trim and the loop has an enable pin.

```
 photodiode 100 fF ── 400 pH ── pad (ESD pair, 40 fF) ── in
                                                          │
 in ──────┬── tia ── ctle ── outbuf ── out_n ──────┐
          │                                       │  20 kOhm isolation
        sink ◄── dcoc_lpf ◄── dcoc_amp ◄──────────┤  (out_p − out_n)
          │      (dcoc_en)                        │
 rep ─────┼── tia ── ctle ── outbuf ── out_p ─────┘
  (replica of the input capacitance, pedestal sink of 10 uA)

 t0..t2 ── both TIAs          bias ── op-amp, output sinks, pedestal
```

The main path inverts three times and falls with light, so it is out_n; out_p − out_n rises with
optical power, and the op-amp then drives the sink harder.

## Results

All figures below come from one `signoff run signoff/juniper_rx.toml` on the **schematic** netlists
with estimated wire loads (no layout is drawn yet, and the model is not built). The corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives).
The last line of that run is `SIGNOFF OPEN`, so juniper-rx is **not signed off**: the open items are
listed in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Transimpedance after trim (dBOhm) | 59 to 61 | 60.49 (code 4) | 60.38 (code 7) | 60.32 (code 4) | met |
| Transimpedance at reset code 4 (dBOhm) | printed | 60.49 | 57.28 | 60.32 | stretch |
| Bandwidth at the trimmed code (GHz) | ≥ 0.9 | 1.46 | 0.91 | 1.70 | met |
| Input-referred noise to 5 GHz (uArms) | ≤ 0.6 | 0.53 | 0.39 | 0.63 | **missed at fast_hot** |
| Eye height over rms noise, PRBS-7 with ripple | ≥ 8 | 18.4 | 17.3 | 15.5 | met |
| Bit errors, PRBS-7 | 0 | 0 | 0 | 0 | met |
| Supply to differential gain to 200 MHz, worst of 30 samples (dB) | ≤ −20 | −26.4 | −22.3 | −28.3 | met |
| Output offset at 100 uA, mean and 3 sigma of 30 samples (mV) | ±12 | −3.9 / +4.3 | −3.9 / +4.4 | −3.9 / +4.1 | met |
| Power (mW) | ≤ 15 at tt | 7.92 | 2.33 | 18.6 | met |
| TIA phase margin, every code, both TIAs (deg) | ≥ 45 | 60.6 | 57.5 | 64.6 | met |
| CTLE TIS phase margin (deg) | ≥ 45 | 67.2 | 63.9 | 71.0 | met |
| Offset loop phase margin, 20, 100 and 120 uA (deg) | ≥ 45 | 81.7 | 84.3 | 81.1 | met |
| Start-up settling after the ramp and after re-enable (us) | ≤ 20 | 7.2 | 14.1 | 5.9 | met |
| Eye height at 2.5 Gb/s (mV) | > 0 | −0.36 | | | stretch, missed |

Not built yet, and so open: the Verilog-A model and its bench, the control register rx_ctrl with its
bench and OpenROAD flow, the drawn rx_core with its own analog configuration, and three of the four
planted faults. The planted fault that swaps the op-amp inputs is caught by the offset loop's phase
margin.

![eye at tt](doc/eye_tt.png)

The eye above is the main job's output at tt (`make eye`, schematic), 10 uApp PRBS-7 at 1.25 Gb/s on
20 uA with 20 mVpp of 100 MHz ripple on the supply: 10.25 mV of eye height and 0.56 mVrms of noise.

## Set-up and use

Two commands do the whole set-up on a fresh machine of the chip kind (ngspice, signoff and the IHP kit
in $PDK_ROOT come with it):

    make setup eye      # installs the Python packages and runs the main job: the eye bench at tt and its plot
    bash .ci/run        # installs what it uses and runs the tests: make check

`make check` runs the unit tests (pytest) and then `signoff run` on every configuration in signoff/,
and prints signoff/pending. `make sizing` repeats the TIA sizing sweep (about 3 minutes), and
`make tables` writes the gm/ID and inverter tables to build/tables.

### signoff

The project needs the `signoff` command, which is installed on the machine. It runs the benches at
every locked corner and mismatch sample and holds each figure to the limits in
signoff/juniper_rx.limits.toml, an unchanged copy of the locked specification limits. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is in
signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block: tia, ctle, rx_core, outbuf, dcoc_amp, dcoc_lpf, bias, juniper_rx |
| benches/ | ngspice decks of the benches and the shared front end (photodiode, bond wire, ESD pair, pad) |
| juniper_rx/ | the sizing tables and sweep, the production trim procedure, and the measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases) and the planted faults |
| doc/ | the datasheet, the design review, the design failures and the plots |
