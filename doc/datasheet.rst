juniper-rx datasheet
====================

juniper-rx turns the photocurrent of a wire-bonded photodiode into a pseudo-differential voltage for
a 1.25 Gb/s NRZ slicer. The row results at every corner are in the README's results table. This
sheet gives the pins, the trim and the currents, from the same ``signoff run
signoff/juniper_rx.toml`` on the schematic netlists.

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
   * - tt
     - 57.31
     - 58.00
     - 58.74
     - 59.54
     - 60.39
     - 61.35
     - 62.44
     - 63.66
     - 4
   * - slow_cold
     - 53.81
     - 54.47
     - 55.21
     - 55.97
     - 56.80
     - 57.70
     - 58.73
     - 59.85
     - 7
   * - fast_hot
     - 57.30
     - 57.99
     - 58.73
     - 59.54
     - 60.39
     - 61.36
     - 62.46
     - 63.70
     - 4

The step is the frozen-loop DC transimpedance. At slow_cold code 7 the 50 MHz value is 0.5 dB
higher than the step (60.38 against 59.85 dBOhm), so the procedure's choice lands high there. The
hold node drooped by 0.07 mV/us at fast_hot during the procedure.

Supply power
------------

7.92 mW at tt, 2.33 mW at slow_cold and 18.6 mW at fast_hot, averaged over the eye bench's PRBS-7
record. The self-biased inverters carry most of it, which is why it follows the corner so strongly.
The specification limits power at the typical corner only.

Sizing
------

The TIA inverter and R_F come from ``make sizing`` (run 'sizing tt grid'), which maximises the
worst-case eye height of the single-bit response over the rms output noise of a main and dummy TIA
pair with 20 mVpp of 100 MHz ripple on the supply. It chose L 0.2 um, Wp/Wn 3, Wn 30.5 um and
R_F 1.25 kOhm; SNR 27.1 at tt, 30.3 at slow_cold and 22.7 at fast_hot on that pair (schematic), with a pair
bandwidth of 1.30 GHz at slow_cold. The receiver uses Wn 40 um and R_F of about 1.55 kOhm at code 4 because
the CTLE's input loads the TIA more than the sizing deck's stand-in (doc/failures.rst).

.. image:: sizing_snr.png
