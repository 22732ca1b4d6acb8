juniper-rx datasheet
====================

juniper-rx turns the photocurrent of a wire-bonded photodiode into a pseudo-differential voltage for
a 1.25 Gb/s NRZ slicer. The row results at every corner are in the README's results table. This
sheet gives the pins, the trim and the currents, from the same ``signoff run
signoff/juniper_rx.toml``, which simulates the extracted rx_core (capacitance only) with the rest
of the receiver as schematic with estimated wire loads.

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
   * - out_p, out_n
     - analog outputs
     - common mode 0.15 to 0.45 V, 50 fF each
   * - t0, t1, t2
     - digital inputs, 1.2 V
     - R_F trim code; 0 lowest R_F, 4 at reset, 7 highest
   * - dcoc_en
     - digital input, 1.2 V
     - 1 closes the offset loop, 0 holds the sink gate
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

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

rx_core is drawn by ``make layout`` (layout/core.py) from the kit's PCells, 177 by 92 um. Its DRC is
clean, it matches its schematic in LVS, and its extracted capacitance is 434 fF of wiring in all
(``signoff run signoff/rx_core.toml``).

.. image:: layout.png
