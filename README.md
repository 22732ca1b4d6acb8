# juniper-rx

juniper-rx is the optical receiver front end of a 1.25 Gb/s NRZ short-reach link chip, a hard macro on
IHP SG13G2 built from 1.2 V sg13_lv devices and the kit's rppd, rhigh and cap_cmim passives. A
wire-bonded photodiode drives an inductor-less inverter shunt-feedback TIA. A matched dummy TIA, whose
input copies the main input's capacitance node by node, makes the output pseudo-differential, so supply
ripple from a neighbouring SerDes lands in the common mode. An inverter TAS-TIS CTLE restores bandwidth,
source followers drive 50 fF per side, and a DC offset cancellation loop sinks the average photocurrent
at the TIA input. R_F has a 3-bit trim and the loop has an enable pin.

```
 vdd ── pdbias filter ── vpd ── photodiode cathode and the replica's 100 fF

 photodiode 100 fF ── 400 pH ── pad (ESD pair, 40 fF) ── in
                                                          │
 in ──────┬── tia ── ctle ── outbuf ── out_n ──────┐
          │                                       │  20 kOhm isolation
        sink ◄── dcoc_lpf ◄── dcoc_amp ◄──────────┤  (out_p − out_n)
          │      (dcoc_en, parks the op-amp)      │
 rep ─────┼── tia ── ctle ── outbuf ── out_p ─────┘
          │
  pedestal sink of 30 uA, replica of the input capacitance

 t0..t2 ── both TIAs     bias ── op-amp, output sinks     pedestal ── its own V_GS over R reference

 pd ── pdctl ── header: every block but pdbias and pdctl runs from the switched supply
```

The main path inverts three times and falls with light, so it is out_n; out_p − out_n rises with
optical power, and the op-amp then drives the sink harder. The core, rx_core (both TIAs, the
replica capacitors, the sink, the pedestal and both CTLEs), is drawn by layout/core.py; the rest of
the receiver stays schematic with estimated wire loads.

The photodiode's cathode is biased from vpd, which pdbias makes from vdd through a PMOS feed and a
42 pF filter, and the replica of the photodiode's capacitance on the dummy input returns to vpd too.
What ripple the filter leaves on vpd then reaches both inputs alike, and a cathode bonded to a quiet
board net instead still leaves the supply rejection at −20 dB or better.

A part is trimmed once, at production test at 1.2 V and 27 C, and keeps that code from 1.08 to
1.32 V and 0 to 85 C. The CTLE's TIS feedback R_2 is an rppd beside a long NMOS gate (low V_T,
following mobility as Gm1 does) and a short PMOS gate (near its threshold, opening with supply and
temperature), and their shares hold Gm1 R_2 over that box. Over the box at a frozen code the chain
now moves -0.42 to +0.08 dB about its 1.2 V, 27 C value at worst, and the CTLE's share +0.14 to
-0.33 dB (`make chain` and a scratch run of its deck, schematic), where the CTLE alone moved -1.9
to -2.6 dB before. The trim steps are 0.45 to 0.60 dB from
code 1 to 6, and the procedure corrects its DC step by the step-to-50 MHz difference at tt and aims
at 60.2 dBOhm, the middle of the window that the gain drifts over. A part trimmed at test then
holds 59.78 to 60.33 dBOhm over the box at every process (field bench of the CI run, extracted
core). rx_ctrl resets to code 4,
so the link chip stores the code found at test and writes it after every reset.

A lane that the link chip does not use is powered down with pd. A PMOS header opens the supply of
every block but pdbias and the power-down control, pdbias's feed opens with it, and the outputs sit
at vss. The loop's held state is dropped, and on release a wake timer keeps the loop closed for 32
to 37 us (pd bench of the CI run, schematic with the extracted core) whatever dcoc_en says, so it acquires as at start-up and then follows dcoc_en. rx_ctrl
holds the trim, dcoc_en, pd and a reserved bit for the high-light mode, and releases its reset
through a two-flop synchronizer.

## Pins

| Pin | Kind | Range and load |
|---|---|---|
| in | analog input | photocurrent 0 to 120 uA DC plus signal, at the TIA inverter's trip point |
| vpd | analog output | photodiode cathode bias from vdd through the pdbias filter; bond the cathode to vpd and to no other node |
| out_p, out_n | analog outputs | common mode 0.15 to 0.45 V, 50 fF each |
| t0, t1, t2 | digital inputs, 1.2 V | R_F trim code; 0 lowest R_F, 7 highest |
| dcoc_en | digital input, 1.2 V | 1 closes the offset loop, 0 holds it |
| pd | digital input, 1.2 V | 1 powers the receiver down, outputs at vss |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The figures come from the `signoff run signoff/juniper_rx.toml` and `signoff run
signoff/rx_core.toml` of `bash .ci/run` on a clean clone, in which rx_core is the netlist extracted
from its layout (capacitance only) and the rest of the receiver stays schematic with estimated wire
loads. Each figure is the worst of its row, at the corner named. The corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives); the field
rows trim at 1.2 V and 27 C on each corner's process and hold the code from 1.08 to 1.32 V and 0 to
85 C. The last lines of the runs are `SIGNOFF PASS juniper_rx` and `SIGNOFF PASS rx_core`.
signoff/juniper_rx_macro.toml, whose one row is the supply rejection of the whole drawn macro, ends
`SIGNOFF OPEN`, because the macro is not drawn yet. That row and the macro's layout stand in
signoff/pending, and the row runs on the schematic meanwhile. The model rows compare the Verilog-A
model with the extracted core, and the control register's rows come from its RTL and its routed
netlist. The runs of every bench on rx_core's schematic (`signoff sim ... --schematic`) were not
repeated after the CTLE's feedback changed, so this table gives the extracted figures alone. The
whole set of characteristics, the register map and the model's parameters are in the
[datasheet](doc/datasheet.rst).

| Row | Limit | Worst corner | Extracted | Status |
|---|---|---|---|---|
| Transimpedance after trim (dBOhm) | 59 to 61 | slow_cold, code 3 | 60.84 | met |
| Bandwidth at the trimmed code (GHz) | ≥ 0.9 | slow_cold, code 3 | 0.959 | met |
| Input-referred noise to 5 GHz (uArms) | ≤ 0.6 | fast_hot, code 6 | 0.548 | met |
| Eye height over rms noise, PRBS-7 with ripple | ≥ 8 | fast_hot | 16.1 | met |
| Bit errors, PRBS-7 | 0 | every corner | 0 | met |
| Supply to differential gain to 200 MHz, cathode on vpd, worst of 30 samples (dB) | ≤ −20 | slow_cold | −32.0 | met |
| Same with the cathode on a quiet node, worst of 30 samples (dB) | ≤ −20 (own row) | slow_cold | −27.9 | met |
| Same with the cathode on a quiet node, nominal die (dB) | ≤ −20 (own row) | slow_cold | −29.1 | met |
| Whole macro's supply rejection, cathode on vpd, worst of 30 samples (dB) | ≤ −20 | slow_cold | not drawn (−31.4 on the schematic) | pending |
| Output offset at 100 uA, mean and 3 sigma of 30 samples (mV) | ±12 | fast_hot | 4.67 | met |
| Power (mW) | ≤ 15 at tt | tt | 7.44 | met |
| TIA phase margin, every code, both TIAs (deg) | ≥ 45 | slow_cold | 58.6 | met |
| CTLE TIS phase margin (deg) | ≥ 45 | fast_hot | 53.1 | met |
| Offset loop phase margin, 20, 100 and 120 uA (deg) | ≥ 45 | slow_cold | 80.9 | met |
| Start-up settling after the ramp and after re-enable (us) | ≤ 20 | slow_cold | 15.1 | met |
| Drawn core's supply rejection, worst of 30 samples (dB) | ≤ −20 | slow_cold | −30.6 | met |
| Main sink at 0 uA, every sample (uA) | ≥ 5 (own row) | fast_hot | 20.2 | met |
| Offset at 0 uA and at 5 uA, every sample (mV) | ±12 (own rows) | fast_hot | −2.66 / −2.63 | met |
| Op-amp output stage above vdss at 0 and 120 uA (mV) | ≥ 0 (own rows) | fast_hot, slow_cold | 106 / 141 | met |
| Parked op-amp phase margin (deg) | ≥ 45 (own row) | slow_cold | 91.0 | met |
| Transimpedance and bandwidth after trim at ss, 1.08 V, 85 C | 59 to 61, ≥ 0.9 (own rows) | slow_cold at 85 C | 60.44, 1.018 | met |
| Noise after trim at ff, 1.32 V, 0 C and at ff, 1.08 V, 85 C (uArms) | ≤ 0.6 (own rows) | fast_hot at 0 C, at 1.08 V | 0.469, 0.540 | met |
| Field: least and greatest transimpedance over the box at the code found at test (dBOhm) | 59 to 61 (own rows) | fast_hot, slow_cold | 59.78, 60.33 | met |
| Field: least bandwidth over the box (GHz) | ≥ 0.9 (own row) | slow_cold process at 1.08 V, 0 C | 0.971 | met |
| Field: greatest noise over the box (uArms) | ≤ 0.6 (own row) | fast_hot process at 1.32 V, 85 C | 0.548 | met |
| Supply current with pd high (uA) | ≤ 5 (own row) | fast_hot | 0.72 | met |
| Release of pd to the output settled within 5 mV, dcoc_en low (us) | ≤ 20 (own row) | slow_cold, fast_hot | 13.73, 5.64 | met |
| Transimpedance at reset code 4 (dBOhm) | printed | all six corners | 58.76 to 61.40 | stretch |
| Chain offset referred to the input, sigma (uA) | printed | tt (2.37 to 2.97 over the corners) | 2.57 | stretch |
| Model bandwidth against the transistors, every code (%) | ±10 | fast_hot | −3.10 | met |
| Control register bench failures (85 checks) | 0 | no corner | 0 | met |
| Outputs unknown after reset in Icarus | 0 | no corner | 0 | met |
| Setup and hold slack of routed rx_ctrl, 5 % derate (ns) | ≥ 0 | slow, fast | 2.63, 0.124 | met |
| Recovery and removal slack of the synchronized reset (ns) | ≥ 0 (own rows) | slow, fast | 9.07, 0.201 | met |
| Router violations of rx_ctrl | 0 | | 0 | met |
| Eye height at 2.5 Gb/s, bits the stimulus carries (mV) | > 0 | tt | 9.88 | stretch, met |
| Model's PRBS-15 eye with the loop's baseline wander (mV) | > 0 | fast_hot | 8.31 | stretch |

The peaking after trim is 1.59 dB at tt, 1.77 dB at slow_cold and 0.62 dB at fast_hot (CI,
extracted), over the 1 dB aimed at; doc/failures.rst has the attempts. The slow_cold part now
trims to code 3 rather than 2: it sat midway between the two, and the power switch's 3 mV moved
its steps by 0.03 dB (trim bench of the CI runs before and after the switch, extracted core). The eye at 2.5 Gb/s reads 9.88 mV with no error at tt. Every bench voids a
run whose operating point leaves the rails at any node, and the eye measurement checks only the
bits that its stimulus carries. The 300-sample records (doc/mismatch_300_slow_cold.rst,
doc/mismatch_300_fast_hot.rst) were made on the core before the CTLE's feedback changed and before
the power switch, and have not been repeated.

`bash .ci/run` took 18 min 25 s on a clean clone on 8 cores with nothing else running, and
111.0 CPU-minutes (107.8 user, 3.2 sys), with 450 mismatch runs (supply rejection with both cathode
bonds, offset, the drawn core's row, the macro's row on the schematic and the chain's raw offset, 30
samples at three corners each), the field bench at three processes, the model bench at three
corners, the pd bench at two, the flow and nine faults. The benches ran side by side. From the
first file to the last of each bench's runs, trim took 596 s, psrr 515, eye_2g5 335, eye 296,
model 209, flow 135, field 130, startup 84, stability 83, core_psrr 54, offset 53, raw_offset 53,
pd 50, macro_psrr 38 and logic 12; the faults took 156 s after them.

![rx_core layout](doc/layout.png)

The layout above is `make layout-png`, drawn from the GDS that `make layout` builds: 194.1 by 98.7 um,
with the TIA pair's inverters interleaved about the axis (main and dummy units ABBA, a dummy finger
at each end), the feedback legs interleaved below them and the CTLE halves mirrored. The rails are
sized to the kit's current-density rule at the fast_hot currents with half again in margin, for a
core fed from either side, and vdd and vss are pinned on the spines at both edges; `make ir`
records their drop on an extraction with wire resistance (doc/ir_drop.rst). Its DRC is clean and
it matches its schematic in LVS (`signoff run signoff/rx_core.toml`).

![eye at tt](doc/eye_tt.png)

The eye above is the CI run's eye bench at tt (extracted core), drawn as `make eye` draws it,
10 uApp PRBS-7 at 1.25 Gb/s on 20 uA with 20 mVpp of 100 MHz ripple on the supply: 10.07 mV of eye
height and 0.50 mVrms of noise.

## Set-up and use

Two commands do the whole set-up on a fresh machine of the chip kind (ngspice, OpenVAF, Icarus
Verilog, Yosys, OpenROAD with its flow in $FLOW_HOME, signoff and the IHP kit in $PDK_ROOT come with
it):

    make setup eye      # installs the Python packages and runs the main job: the eye bench at tt and its plot
    bash .ci/run        # installs what it uses and runs the tests: make check

`make check` runs the unit tests (pytest), builds the core's GDS (`make layout`) and then runs
`signoff run` on every configuration in signoff/, and prints signoff/pending. Targets outside CI:

| Target | What it does | Record |
|---|---|---|
| `make sizing` | TIA sizing sweep at tt with the corner follow-up, about 4 minutes | doc/sizing_snr.png, doc/datasheet.rst |
| `make chain` | the CTLE's feedback gates and Gm1 over the supply and temperature box at each process, with the high-light load estimate, about 3 minutes at 6 simulations at a time | doc/datasheet.rst |
| `make crossed` | every block bench at the locked and crossed corners, under a minute | doc/crossed_corners.rst |
| `make mismatch300` | 300 samples of psrr (cathode on vpd and on a quiet node) and offset at slow_cold and at fast_hot (`MISMATCH_CORNERS`), about 28 minutes a corner at 6 simulations at a time | doc/mismatch_300_slow_cold.rst, doc/mismatch_300_fast_hot.rst |
| `make eye_low_light` | the eye at 5 uA average on the worst offset samples at slow_cold, about 9 minutes | doc/design_review.rst |
| `make layout-png` | the layout plot | doc/layout.png |
| `make ir` | the offset bench's operating points at fast_hot on the core extracted with wire resistance: rail drop and main sink at 0 uA, about a minute | doc/ir_drop.rst |
| `make tables` | the gm/ID and inverter tables in build/tables | |
| `make model` | compiles model/juniper_rx.va with OpenVAF to build/model/juniper_rx.osdi (also part of `make check`) | |
| `make flow` | the stock OpenROAD flow of rx_ctrl with timing at the slow and fast corners, about 2 minutes | doc/datasheet.rst |
| `make plots` | trim, psrr and the model bench at the locked corners, then the response, noise density, supply rejection and model plots, about 25 minutes | doc/response.png, doc/noise_density.png, doc/psrr.png, doc/model_response.png |
| `make eye CORNER=fast_hot` | the eye bench at a corner and its plot | doc/eye_fast_hot.png |
| `make datasheet` | the electrical and model-parameter tables from the last whole run of signoff/juniper_rx.toml | doc/electrical.rst, doc/model_parameters.rst |

### signoff

The project needs the `signoff` command, which is installed on the machine. It runs the benches at
every locked corner and mismatch sample and holds each figure to the limits in
signoff/juniper_rx.limits.toml, signoff/rx_core.limits.toml and signoff/juniper_rx_macro.limits.toml,
unchanged copies of the locked specification limits. signoff/juniper_rx.toml judges the whole
receiver with the extracted core, signoff/rx_core.toml runs DRC, LVS and extraction on the drawn
core and its own supply rejection row, and signoff/juniper_rx_macro.toml will do the same for the
whole macro once it is drawn. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block: tia, ctle, rx_core, outbuf, dcoc_amp, dcoc_lpf, bias, pdbias, pdctl (power-down control and wake timer), juniper_rx (with the pedestal reference and the power switch) |
| layout/ | the script that draws rx_core from the kit's PCells, and its netlist reader |
| benches/ | ngspice decks of the benches, one short deck a block in benches/blocks/, the shared front end (photodiode, bond wire, ESD pair, pad), and the control register's cosimulation wrapper and reset test in benches/logic/ |
| juniper_rx/ | the sizing tables and sweeps, the production trim procedure, the model fit and its bench, the control register's bench, the measurement code and the record generators |
| model/ | the Verilog-A model of the receiver |
| rtl/ | rx_ctrl, the control register in SystemVerilog |
| flow/ | the script, settings and constraints of rx_ctrl's OpenROAD flow |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases) and the planted faults |
| doc/ | the datasheet, the design review, the design failures, the crossed-corner and 300-sample records, and the plots |
