juniper-rx datasheet
====================

juniper-rx is the optical receiver front end of a 1.25 Gb/s NRZ short-reach link chip, a hard macro
on IHP SG13G2 from 1.2 V sg13_lv devices. It takes the photocurrent of a wire-bonded photodiode and
gives a pseudo-differential voltage for the link chip's slicer. An inverter shunt-feedback TIA with
a 3-bit R_F trim, a matched dummy TIA, an inverter TAS-TIS CTLE and source followers make the signal
path, and a DC offset cancellation loop with an enable pin sinks the average photocurrent at the
input. A control register, rx_ctrl, is delivered as SystemVerilog for the link chip's logic, and a
Verilog-A model for system simulation.

Unless a figure says otherwise, it comes from ``signoff run signoff/juniper_rx.toml`` in CI, which
simulates the netlist extracted from rx_core's layout (capacitance only) with the rest of the
receiver as schematic with estimated wire loads. The receiver is then fed by the bench's front end:
a 0.9 A/W photodiode of 100 fF, a 400 pH bond wire, the kit's 2 kV ESD pair and a pad of 40 fF, the
supply through 0.1 Ohm, and 50 fF on each output.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Range and load
   * - in
     - analog input
     - photocurrent 0 to 120 uA DC plus signal; sits at the TIA inverter's trip point
   * - vpd
     - analog output
     - photodiode cathode bias, vdd through the pdbias filter; the cathode bonds to vpd and to no
       other node
   * - out_p, out_n
     - analog outputs
     - common mode 0.15 to 0.45 V, 50 fF each; out_p - out_n rises with light
   * - t0, t1, t2
     - digital inputs, 1.2 V
     - R_F trim code, t0 the LSB; 0 lowest R_F, 4 at reset, 7 highest
   * - dcoc_en
     - digital input, 1.2 V
     - 1 closes the offset loop, 0 holds the sink gate and parks the op-amp
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Control register
----------------

rx_ctrl (rtl/rx_ctrl.sv) sits in the link chip's register bus on a 100 MHz register clock and drives
t0 to t2 and dcoc_en. A write takes effect at the rising clock edge with cfg_we high, and cfg_rdata
always returns the register. rst_n is asynchronous and leaves code 4 with the loop closed.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - register clock, 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - cfg_we
     - input
     - write enable, sampled at the rising edge of clk
   * - cfg_wdata[3:0]
     - input
     - value to write
   * - cfg_rdata[3:0]
     - output
     - register contents
   * - trim[2:0]
     - output
     - to t2, t1, t0
   * - dcoc_en
     - output
     - to dcoc_en

.. list-table::
   :header-rows: 1

   * - Bits
     - Name
     - Reset
     - Access
     - Function
   * - [2:0]
     - trim
     - 4
     - read and write
     - R_F trim code
   * - [3]
     - dcoc_en
     - 1
     - read and write
     - 1 closes the offset loop, 0 freezes it

The bench ``python3 -m juniper_rx.logic`` (the logic bench of ``signoff run`` in CI) runs rx_ctrl
under d_cosim in ngspice, driving the model's pins through 1 kOhm with 50 ps edges. It resets the
register, writes every code and a freeze and a re-enable on the bus, reads each back, and checks the
pins, the model's step at each code against the model's own parameters (within 1 %), the output held
while frozen and its return after the re-enable: 44 checks, 0 failures. A reset test in Icarus alone
counts 0 outputs that are X or Z after reset. In the flow bench of the same run, the stock OpenROAD
flow (``make flow``, flow/rx_ctrl.sh) routes rx_ctrl on ihp-sg13g2 in 33 cells and 486 um2 of cells
with no router violation; timed with the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty
one at a time, with a 5 % derate, the worst setup slack is 2.64 ns (slow) and the worst hold slack
0.128 ns (fast). The SDC gives the bus 6 ns of each cycle outside rx_ctrl and the receiver's pins
2 ns.

Electrical characteristics
--------------------------

Min and max are taken over the locked corners, tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs
passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), at 20 uA average photocurrent with the
loop on, and typ is tt. The table is generated from the CI run named in its first line
(``make datasheet``). Start-up reads 0 us where the re-enable after a freeze at constant light never
leaves the 5 mV band.

.. include:: electrical.rst

The noise density and the response at each corner are below, drawn by the plot steps of ``make
plots`` from the CI run's trim bench at the three corners (extracted core). slow_cold peaks by
2.0 dB near 0.5 GHz at its trimmed code.

.. image:: response.png

.. image:: noise_density.png

The eye at fast_hot, the corner with the least eye over noise, is the CI run's eye bench at that
corner (extracted core), drawn by the plot step of ``make eye CORNER=fast_hot``: 8.63 mV of eye
height over 0.53 mVrms of noise, 0 bit errors.

.. image:: eye_fast_hot.png

Supply rejection over frequency with the cathode on vpd, drawn by ``python3 -m juniper_rx.plots
psrr`` (a step of ``make plots``) from the psrr bench's 30 samples at each corner in the CI run,
extracted core, is worst between 300 kHz and 1 MHz, with every sample's worst case at code 7 and
120 uA:

.. image:: psrr.png

Photodiode bias
---------------

vpd biases the photodiode's cathode. pdbias makes it from vdd through a PMOS feed in triode (88 um
by 1 um, gate on vss, 133 to 214 Ohm over the corners) into a filter capacitor of 42 pF, a thin-oxide
PMOS in inversion of 880 um by 4 um (3520 um2 of gate, about 62 by 62 um with its diffusions). The
replica of the photodiode's 100 fF on the dummy input returns to vpd, so the ripple that the filter
leaves on vpd reaches both TIA inputs alike. The feed carries the photocurrent and the capacitor's
gate leakage and nothing else.

The cathode must be bonded to vpd and to no other node. A cathode on a quiet board net still works,
because the filter leaves the replica little ripple, but the supply rejection is then lower (the
second row below).

The block's figures come from ``make crossed`` (benches/blocks/pdbias.sp, schematic), with the
photodiode and the replica on vpd and the photocurrent drawn into a node at 0.55 V:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Worst over the crossed corners
   * - vpd at 120 uA (V)
     - 1.181
     - 1.059
     - 1.300
     - 1.054 (ss, 1.08 V, 85 C)
   * - vpd at 1.1 mA (V)
     - 0.999
     - 0.839
     - 1.126
     - 0.760 (ss, 1.08 V, 85 C)
   * - Filter corner, highest of 0, 120 uA and 1.1 mA (MHz)
     - 22.8
     - 21.4
     - 22.4
     - 26.6 (ff, 1.32 V, 0 C)
   * - vdd to vpd at 200 MHz (dB)
     - -18.9
     - -19.4
     - -19.1
     - -17.6 (ff, 1.32 V, 0 C)
   * - Filter capacitor's gate leakage at 120 uA (uA)
     - 0.26
     - 0.05
     - 1.38
     - 1.38 (fast_hot)

Supply rejection with the cathode on vpd and on a quiet node is in the electrical characteristics
above; the quiet-cathode figure is a row of the project's own (-20 dB or less, worst of 30 samples
at each locked corner, and on the nominal die).

Trim
----

R_F is a fixed 2.24 kOhm rppd leg with binary legs of 7, 3.5 and 1.75 times its value in parallel
(gate included, at tt), each on while its bit is low. The production procedure (``python3 -m juniper_rx.trim``) closes the
loop at 20 uA, freezes it, applies 20, 40 and 20 uA for 1 us each, predicts the code from the step
at code 4 and the leg ratios, measures the prediction and its neighbours and keeps the best. The
step it sees at each code, in dBOhm:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Chosen
     - At 50 MHz
   * - tt
     - 57.31
     - 58.03
     - 58.81
     - 59.66
     - 60.57
     - 61.60
     - 62.77
     - 64.09
     - 3
     - 59.70
   * - slow_cold
     - 58.12
     - 58.84
     - 59.66
     - 60.50
     - 61.44
     - 62.44
     - 63.60
     - 64.82
     - 2
     - 60.10
   * - fast_hot
     - 55.87
     - 56.58
     - 57.33
     - 58.16
     - 59.03
     - 60.04
     - 61.16
     - 62.45
     - 5
     - 59.85
   * - slow_cold at 85 C
     - 56.71
     - 57.40
     - 58.17
     - 58.97
     - 59.84
     - 60.79
     - 61.87
     - 63.04
     - 4
     - 60.03
   * - fast_hot at 0 C
     - 56.76
     - 57.49
     - 58.28
     - 59.14
     - 60.04
     - 61.10
     - 62.29
     - 63.66
     - 4
     - 59.97
   * - fast_hot at 1.08 V
     - 55.04
     - 55.74
     - 56.49
     - 57.30
     - 58.16
     - 59.14
     - 60.24
     - 61.47
     - 6
     - 60.13

The step is the frozen-loop DC transimpedance, and the last column the 50 MHz transimpedance at the
chosen code. The steps rise monotonically by 0.69 to 1.32 dB. Every locked corner and the three
crossed ones (slow_cold at 85 C is ss, 1.08 V, 85 C; fast_hot at 0 C is ff, 1.32 V, 0 C; fast_hot at
1.08 V is ff, 1.08 V, 85 C) trim to a code from 2 to 6, leaving codes 0, 1 and 7 spare. The
hold node drooped by 0.09 mV/us at fast_hot during the procedure. The spread at code 4 is 3.9 dB
over these six corners, against 6.3 dB for the first cut.

In the link chip the procedure runs through rx_ctrl: a write with dcoc_en 0 and the present code
freezes the loop, writes with dcoc_en 0 step through the codes while the light is stepped, and a
write of the chosen code with dcoc_en 1 closes the loop again.

Model
-----

model/juniper_rx.va is a behavioural model of the whole receiver in Verilog-A, for system simulation
of the link. ``make model`` compiles it with OpenVAF to build/model/juniper_rx.osdi. Its equations
are:

- the TIA, Zt(s) = rt_k / (1 + s/(q_k w0_k) + s^2/w0_k^2) at trim code k, acting on the photocurrent
  less the sink current; the photodiode, bond wire and pad of the front end above are inside its
  poles, so the in pin takes the photocurrent itself;
- the CTLE, ctle_gain (1 + s/w_z) / ((1 + s/w_p) (1 + s/(ctle_q2 w_2) + s^2/w_2^2)), the boost's
  zero and pole and the TIS stage's pole pair;
- the follower, buf_gain / (1 + s/(buf_q w_f) + s^2/w_f^2), its input RC and source follower;
- the offset loop, the op-amp integrator int_a0 / (1 + s int_a0/w_u) on out_p - out_n, the
  low-pass 1 / (1 + s/w_lpf) to the sink gate, and the sink, gm_sink, at the TIA input; dcoc_en low
  holds both states;
- supply coupling, psr_p and psr_n from vdd to each output, fitted at 100 MHz;
- pins t0 to t2 and dcoc_en switch smoothly about half the supply, so a code change is continuous.

The model bench (``python3 -m juniper_rx.model``, the model bench in CI) fits every parameter at
each corner. It simulates the whole receiver on the extracted core at every code, takes each block's
response in place as the ratio of the voltages at its ports, so each block carries its real load, and
fits them from 20 MHz to one and a half times the receiver's bandwidth at that code. The operating
points at 20 and 100 uA give the levels and gm_sink, and an AC from vdd gives the supply coupling.
It then runs the model against the transistors at every code (the largest bandwidth error at each
corner is in the table below, and in the electrical characteristics), and a PRBS-15 eye of the
model at 1.25 Gb/s with the loop on. Each corner's fitted card is left in the run folder
(build/signoff/juniper_rx/spec/model/CORNER/juniper_rx.model after ``signoff run``), and the
model's defaults are the tt fit.

.. include:: model_parameters.rst

The model against the extracted core at code 4, drawn by the plot step of ``make plots`` from the
CI run's model bench at the three corners, with the offset loop's high-pass below 1 MHz:

.. image:: model_response.png

To use it in ngspice, load the compiled model with ``pre_osdi build/model/juniper_rx.osdi`` in a
.control block (or an ``osdi`` line in .spiceinit), give the card of the corner wanted, and place
it with an N element::

    .model jrx juniper_rx_model rt4=1483.24 ...
    Nrx in out_p out_n t0 t1 t2 dcoc_en vdd vss jrx

The model is linear about its operating point at 20 uA. It leaves out noise, mismatch and its
offset, the sink's limits at 0 and 120 uA, the rails and the supply's effect on the gain, and it
gives the supply coupling as one gain fitted at 100 MHz.

Supply power
------------

7.53 mW at tt, 2.27 mW at slow_cold and 17.7 mW at fast_hot, averaged over the eye bench's PRBS-7
record. The self-biased inverters carry most of it, which is why it follows the corner so strongly.
The specification limits power at the typical corner only.

Sizing
------

The TIA inverter and R_F come from ``make sizing`` (run 'sizing tt grid with corner follow-up'),
which maximises the worst-case eye height of the single-bit response over the rms output noise of a
main and dummy TIA pair with 20 mVpp of 100 MHz ripple on the supply, on a grid at tt and then at
slow_cold, fast_hot, slow_hot and fast_low_hot around the best point. It chose L 0.2 um, Wp/Wn 3,
Wn 30.5 um and R_F 1.25 kOhm; SNR 27.1 at tt, 30.3 at slow_cold, 22.7 at fast_hot, 27.0 at slow_hot
and 22.0 at fast_low_hot on that pair (schematic), with a pair bandwidth of 1.30 GHz at slow_cold
and 1.36 GHz at slow_hot. The receiver uses Wn 40 um and R_F of about 1.55 kOhm at code 4 because
the CTLE's input loads the TIA more than the sizing deck's stand-in (doc/failures.rst).

.. image:: sizing_snr.png

The CTLE's feedback and boost come from ``make chain`` (run 'chain corner grid'), which sweeps the
rppd share of R_2, the width of the feedback gate and the width of Gm2 over tt, slow_cold, fast_hot,
slow_hot, fast_cold and fast_low_hot on the whole receiver, trims every corner to the code nearest
60 dBOhm and keeps the candidate with the best of bandwidth against 1.1 GHz and noise against
0.5 uArms among those that trim within 0.5 dB. It chose an rppd of 14 um (1.8 kOhm), a gate of
5 and 10 um and Gm2 as drawn, with 0.99 GHz, 0.55 uArms and 3.9 dB of untrimmed spread on the
schematic.

Layout
------

rx_core is drawn by ``make layout`` (layout/core.py) from the kit's PCells, 172.5 by 95 um. Its DRC
is clean, it matches its schematic in LVS, and its extracted capacitance is 517 fF of wiring in
all (``signoff run signoff/rx_core.toml`` in CI). The TIA pair's PMOS and NMOS are both interleaved
ABBA about the axis with a dummy finger at each end. The rails are sized to the kit's
current-density rule at the fast_hot currents with half again in margin, for a core fed from
either side, and vdd and vss are pinned at both edges. On an extraction with wire resistance at
fast_hot the worst vdd drop is 5.6 mV and the vss rise 8.3 mV (``make ir``, doc/ir_drop.rst). The
device cells' own Metal1 stripes still carry more than the rule allows (doc/failures.rst).

.. image:: layout.png
