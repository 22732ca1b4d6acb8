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
   * - pd
     - digital input, 1.2 V
     - 1 powers the receiver down (every current off, out_p and out_n at vss), 0 in operation
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Control register
----------------

rx_ctrl (rtl/rx_ctrl.sv) sits in the link chip's register bus on a 100 MHz register clock and drives
t0 to t2, dcoc_en and pd. A write takes effect at the rising clock edge with cfg_we high, and cfg_rdata
always returns the register. rst_n clears the register at once and is released through a two-flop
synchronizer, so the register ignores the first two rising edges after rst_n rises and takes a
write from the third (from the fourth when rst_n rises within a flop's recovery window of an edge).
Reset leaves code 4 with the loop closed and the receiver powered. The hl output belongs to the
high-light mode, which is not built yet; it reads and writes but drives no pin of the macro.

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
   * - cfg_wdata[5:0]
     - input
     - value to write
   * - cfg_rdata[5:0]
     - output
     - register contents
   * - trim[2:0]
     - output
     - to t2, t1, t0
   * - dcoc_en
     - output
     - to dcoc_en
   * - pd
     - output
     - to pd
   * - hl
     - output
     - not connected yet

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
   * - [4]
     - pd
     - 0
     - read and write
     - 1 powers the receiver down
   * - [5]
     - hl
     - 0
     - read and write
     - high-light mode, reserved

The bench ``python3 -m juniper_rx.logic`` (the logic bench of ``signoff run`` in CI) runs rx_ctrl
under d_cosim in ngspice, driving the model's pins through 1 kOhm with 50 ps edges. It resets the
register, writes every code and a freeze and a re-enable on the bus, reads each back, and checks the
pins, the model's step at each code against the model's own parameters (within 1 %), the output held
while frozen and its return after the re-enable. It then releases rst_n 50 ps after a rising edge
and 50 ps before one, with a word that differs from the reset value in every bit on the bus, checks
that the first two edges take nothing, and writes the stored code 2 with the loop closed on the
fourth edge, as the link chip does after every reset. Last, with the loop frozen it writes pd,
checks the outputs at vss, releases pd and checks that the loop acquires within 20 us with dcoc_en
still low and holds again once the model's wake time has run out: 85 checks, 0 failures. A
reset test in Icarus alone, with the same releases near an edge, counts 0 outputs that are X or Z
after reset.

In the flow bench of the same run, the stock OpenROAD flow (``make flow``, flow/rx_ctrl.sh) routes
rx_ctrl on ihp-sg13g2 in 49 cells and 818 um2 of cells with no router violation. Timed
with the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty one at a time, with a 5 % derate:

.. list-table::
   :header-rows: 1

   * - Check
     - Slow (ns)
     - Fast (ns)
   * - setup
     - 2.625
     - 3.310
   * - hold
     - 0.235
     - 0.124
   * - recovery of the synchronized reset
     - 9.074
     - 9.503
   * - removal of the synchronized reset
     - 0.569
     - 0.201

The SDC gives the bus 6 ns of each cycle outside rx_ctrl and the receiver's pins 2 ns. rst_n's path
to the synchronizer's own flops is a false path, since those flops are there to take an
asynchronous release, and every other flop's reset pin must carry a recovery and a removal check or
the timing script stops.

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
1.8 dB near 0.55 GHz at its trimmed code.

.. image:: response.png

.. image:: noise_density.png

The eye at fast_hot, the corner with the least eye over noise, is the CI run's eye bench at that
corner (extracted core), drawn by the plot step of ``make eye CORNER=fast_hot``: 8.57 mV of eye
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
by 1 um, gate at vss in operation, 133 to 214 Ohm over the corners) into a filter capacitor of 42 pF, a thin-oxide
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

Power-down
----------

pd turns every current of the receiver off for a lane that the link chip does not use. A PMOS header
of 4000 um by 0.3 um feeds every block but pdbias and the power-down control from a switched
supply, and with pd high it opens, pdbias's feed opens with it, and switches of 1 um pull out_p,
out_n and the op-amp's output to vss. The offset loop's held state is dropped: with the op-amp's
output at vss the sink gate drains through the hold gate, which the control keeps open. The header
drops 3 mV at slow_cold, 8 mV at tt and 16 mV at fast_hot in operation (scratch operating points
of the whole receiver at 100 uA, schematic core), and every row of the specification is judged with it in place. It
is that wide because the chain's bandwidth at slow_cold falls about 3 % for 10 mV less supply.

On release the switched supply rises in about 0.15 us, because the header's gate is pulled down by
a weak device so that the supply's capacitance is not charged from the chip's rail in a few ns. A wake
timer then keeps the offset loop closed whatever dcoc_en says: its node is held at vdd while pd is
high and is discharged after the release by a copy of the bias reference of about 1/640 into
2.3 pF, and a Schmitt trigger ends the wake at its lower threshold. The loop therefore acquires as
it does at start-up and then follows dcoc_en again, so with dcoc_en low it holds the newly acquired
level. At power-up the timer's node starts low and the loop follows dcoc_en, which rx_ctrl resets
to 1.

The pd bench (benches/pd.sp, in ``signoff run`` at fast_hot and slow_cold, schematic with the
extracted core) settles the loop at 100 uA, freezes it, sets pd for 200 us, and releases it with
dcoc_en still low. The light goes out with pd and returns 1 us after the release, because an ideal
current source in an unbiased photodiode would drive vpd far below vss, which the photodiode's own
junction prevents in a real one. The supply current is the average of the macro's supply over the
last 50 us of the power-down, with the pad's ESD pair on a supply of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - Limit
   * - Supply current with pd high (uA)
     - 0.0015
     - 0.72
     - 5 at fast_hot (own row)
   * - out_p and out_n with pd high (mV)
     - 0.0008
     - 0.18
     -
   * - Wake time, release to the loop's enable falling (us)
     - 36.5
     - 32.5
     -
   * - Release to the differential output settled within 5 mV (us)
     - 13.73
     - 5.64
     - 20 (own row)

At tt the wake time is 34.9 us and the settling 9.1 us (``signoff sim signoff/juniper_rx.toml pd
--corner tt``, schematic with the extracted core), and the model's wake_time takes that figure.
Once the wake ends with dcoc_en low, the held output droops as after any freeze, by about 0.1 mV/us
at fast_hot.

Trim
----

R_F is a fixed 1.89 kOhm rppd leg with binary legs of 15.2, 7.6 and 3.8 times its value in parallel
(gate included, at tt), each on while its bit is low, so each code below 7 adds 0.066 of the fixed
leg's conductance. The production procedure (``python3 -m juniper_rx.trim``) closes the loop at
20 uA, freezes it, applies 20, 40 and 20 uA for 1 us each, and reads the step at code 4. It adds
-0.07 dB to every step, the difference between the 50 MHz transimpedance and the step at tt,
predicts the code from the leg ratio, measures the prediction and its neighbours and keeps the one
nearest 60.2 dBOhm. The target sits 0.2 dB high because the gain drifts down by up to 0.4 dB from
1.2 V and 27 C over the supply and temperature range (Field use). The step it sees at each code, in
dBOhm, from the trim bench of the CI run (extracted core):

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
     - 58.36
     - 58.80
     - 59.26
     - 59.75
     - 60.26
     - 60.80
     - 61.38
     - 61.99
     - 4
     - 60.19
   * - slow_cold
     - 59.06
     - 59.51
     - 60.01
     - 60.50
     - 61.03
     - 61.58
     - 62.18
     - 62.79
     - 3
     - 60.84
   * - fast_hot
     - 57.20
     - 57.63
     - 58.08
     - 58.55
     - 59.04
     - 59.57
     - 60.13
     - 60.72
     - 6
     - 59.85
   * - slow_cold at 85 C
     - 59.02
     - 59.45
     - 59.91
     - 60.38
     - 60.88
     - 61.40
     - 61.95
     - 62.53
     - 3
     - 60.44
   * - fast_hot at 0 C
     - 57.24
     - 57.68
     - 58.14
     - 58.63
     - 59.14
     - 59.68
     - 60.26
     - 60.88
     - 6
     - 60.09
   * - fast_hot at 1.08 V
     - 57.08
     - 57.51
     - 57.96
     - 58.43
     - 58.92
     - 59.44
     - 60.00
     - 60.59
     - 6
     - 59.78

The step is the frozen-loop DC transimpedance, and the last column the 50 MHz transimpedance at the
chosen code. The steps rise monotonically by 0.43 to 0.62 dB, and by 0.45 to 0.60 dB from code 1 to
6, so a part lands within 0.3 dB of the target. Run at each corner's own supply and temperature,
the procedure finds a code from 3 to 6 at every locked corner and the three crossed ones (slow_cold
at 85 C is ss, 1.08 V, 85 C; fast_hot at 0 C is ff, 1.32 V, 0 C; fast_hot at 1.08 V is ff, 1.08 V,
85 C). Run at 1.2 V and 27 C, as at production test, the ss process with wcs passives takes code 2
(Field use), so codes 0, 1 and 7 are spare. slow_cold sits midway between codes 2 and 3 (0.26 and
0.23 dB from the target after the correction) and takes 3, where it took 2 before the power switch
lowered its steps by 0.03 dB. The hold node drooped by 0.09 mV/us at fast_hot during the procedure.
The spread at code 4 is 2.7 dB over these six corners, against 3.9 dB before the CTLE held its gain
and 6.3 dB for the first cut.

In the link chip the procedure runs through rx_ctrl: a write with dcoc_en 0 and the present code
freezes the loop, writes with dcoc_en 0 step through the codes while the light is stepped, and a
write of the chosen code with dcoc_en 1 closes the loop again. rx_ctrl resets to code 4 and the
macro stores nothing, so the link chip must store the code found at test and write it, with dcoc_en
1, after every reset. At code 4 a slow part reads up to 61.4 dBOhm.

Field use
---------

A part is trimmed once, at production test at 1.2 V and 27 C, and keeps that code from 1.08 to
1.32 V and 0 to 85 C. The CTLE's gain Gm1 R_2 holds over that box because R_2 is an rppd beside a
long NMOS gate (20 um at L 1.4 um, low V_T, following mobility as Gm1 does) and a short PMOS gate
(15 um at L 0.28 um, near its threshold, opening with supply and temperature). The field bench
(``python3 -m juniper_rx.field``) runs the procedure at 1.2 V and 27 C on each locked corner's
process and passives and holds the code at the four corners of the box. From the CI run
(extracted core):

.. list-table::
   :header-rows: 1

   * - Process
     - Code
     - Step, 50 MHz, difference (dBOhm, dB)
     - Transimpedance over the box (dBOhm)
     - Least bandwidth (GHz)
     - Greatest noise (uArms)
   * - tt
     - 4
     - 60.26, 60.19, -0.07
     - 59.86 to 60.20
     - 1.228
     - 0.546
   * - ss, wcs passives
     - 2
     - 60.31, 60.36, +0.05
     - 59.96 to 60.33
     - 0.971
     - 0.538
   * - ff, bcs passives
     - 6
     - 60.28, 60.11, -0.17
     - 59.78 to 60.17
     - 1.411
     - 0.548

The lowest gain of each process is at 1.08 V and 85 C and the highest at 1.08 V and 0 C. Over
the box at code 4 the chain moves -0.32 to +0.04 dB at tt, -0.42 to +0.08 dB at ss and -0.27 to
+0.05 dB at ff about its value at 1.2 V and 27 C; the CTLE's share moves +0.10 to -0.24, +0.14 to
-0.33 and +0.09 to -0.24 dB, the TIA's 0 to +0.1 dB and the follower's +0.1 to -0.17 dB
(``make chain`` and a scratch run of its deck that reads each block's output, schematic). Before,
the CTLE's share moved -1.9 to -2.6 dB from (1.32 V, 0 C) to (1.08 V, 85 C) and a held part read
58.20 dBOhm at tt, 1.08 V, 85 C.

The field rows run the locked corners' processes only. The cancellation rests on the balance of
the NMOS and PMOS gates, so at the skewed processes (sf and fs, typical passives) the chain moves
up to 0.7 dB over the box (scratch run of the chain's deck at code 4, schematic), and a part there
may read from about 59.2 to 61.0 dBOhm.

Sizing
------

The TIA inverter and R_F come from ``make sizing`` (run 'sizing tt grid with corner follow-up'),
which maximises the worst-case eye height of the single-bit response over the rms output noise of a
main and dummy TIA pair with 20 mVpp of 100 MHz ripple on the supply, on a grid at tt and then at
slow_cold, fast_hot, slow_hot and fast_low_hot around the best point. It chose L 0.2 um, Wp/Wn 3,
Wn 30.5 um and R_F 1.25 kOhm; SNR 27.1 at tt, 30.3 at slow_cold, 22.7 at fast_hot, 27.0 at slow_hot
and 22.0 at fast_low_hot on that pair (schematic), with a pair bandwidth of 1.30 GHz at slow_cold
and 1.36 GHz at slow_hot. The receiver uses Wn 40 um and R_F of about 1.55 kOhm at code 4 because
the CTLE's input loads the TIA more than the sizing deck's stand-in (doc/failures.rst). The sizing
deck now carries the high-light parts' estimated load as well (80 fF on each input, 30 fF on each
TIA output); the figures above are from the run before it was added, which has not been repeated.

.. image:: sizing_snr.png

The CTLE's feedback gates and Gm1 come from ``make chain`` (run 'chain box grid'), which runs the
whole receiver at code 4 at 1.2 V and 27 C and at the four corners of the supply and temperature
box on each locked corner's process, with the high-light parts' estimated off-state load (80 fF on
each TIA input, 30 fF on each TIA output). Its objective is the drift within each process, which
the trim cannot remove; the spread between processes is the trim's. It sweeps the rppd of R_2 (50,
72 and 100 um), the NMOS gate (16, 20 and 24 um), the PMOS gate (12, 15 and 18 um) and Gm1 (7.5 and
8.5 um) about the sizes that a search over each device's width and length found
(doc/failures.rst). The drawn sizes (72, 20, 15 and 8.5 um) drift -0.42 to +0.08 dB with 0.855 GHz
and 0.554 uArms at code 4 on the worst point. The run's own pick (a PMOS gate of 18 um and Gm1 of
7.5 um, -0.37 to +0.06 dB, 0.882 GHz) has 1.7 dB less gain, which R_F would have to make up at the
cost of the TIA's bandwidth, so the drawn sizes were kept.

Layout
------

rx_core is drawn by ``make layout`` (layout/core.py) from the kit's PCells, 194.1 by 98.7 um. Its DRC
is clean and it matches its schematic in LVS (``signoff run signoff/rx_core.toml`` in CI). The
finer trim legs are longer, so the feedback legs now fold below the TIA row and the core grew from
172.5 by 95 um. The TIA pair's PMOS and NMOS are both interleaved
ABBA about the axis with a dummy finger at each end. The rails are sized to the kit's
current-density rule at the fast_hot currents with half again in margin, for a core fed from
either side, and vdd and vss are pinned at both edges. On an extraction with wire resistance at
fast_hot the worst vdd drop is 5.6 mV and the vss rise 8.3 mV (``make ir``, doc/ir_drop.rst). The
device cells' own Metal1 stripes still carry more than the rule allows (doc/failures.rst).

.. image:: layout.png
