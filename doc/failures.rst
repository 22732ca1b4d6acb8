Design failures
===============

Each entry gives what failed, its cause and the fix. Every figure is from a schematic simulation.
Whole-receiver figures come from the trim procedure (``python3 -m juniper_rx.trim --corner CORNER``)
or from the signoff benches, as named. The CTLE figures come from AC runs of the TIA and CTLE alone,
and the figures of the trim gate, the hold gate, the output buffer sink and the op-amp come from
block-level check decks. Those block decks and the AC runs were design scratch work and are not
kept in the project, so those figures cannot be rerun from it as they stand.

CTLE gain spread over corners
-----------------------------

- Failed: the first CTLE (Gm1 at L 0.6 um, TIS with R_2 of 650 Ohm) lost 5.7 dB of low-frequency
  gain at slow_cold against tt, in an AC run of the TIA and CTLE alone. The budget allows an
  untrimmed spread of +-2.5 dB for the whole chain.
- Cause: Gm1 sits in moderate inversion at 1.08 V and 0 C, and the TIS loop gain gt R_2 was only
  about 4, so the TIS gain R_2 - 1/gt followed gt as well.
- Fix: a wider TIS with its loop gain near 10, and Gm1 at a longer L. The spread of the whole chain
  at code 4 is now 3.2 dB (tt 60.5, slow_cold 57.3, fast_hot 60.3 dBOhm in the trim procedure), which
  is still over the budget, so the trim span was moved up and slow_cold trims to code 7.

CTLE boost far below its design frequency
-----------------------------------------

- Failed: the CTLE's response rose from 100 MHz on and peaked 8 dB at 750 MHz, where the zero was
  designed near 1.6 GHz.
- Cause: R_hp returned to a diode-connected replica of a quarter of Gm2's size, whose 1/gm of about
  5 kOhm added to R_hp and moved the zero to about 190 MHz.
- Fix: a replica as large as Gm2 with a cap_cmim on its node, so R_hp sets the zero.

Input noise over the limit
--------------------------

- Failed: 0.69 uArms at tt in the first trim run of the whole receiver, against 0.6 uArms.
- Cause: a noise breakdown (ngspice noise with noisefull) put 37 % of the output noise in the two
  CTLEs. Gm1 times the TIA transimpedance was only about 0.7, so the noise of Gm1, Gm2, the TIS and
  R_2 reached the input almost unscaled. The output buffer's 500 Ohm low-pass resistor and its sink
  mirror added 17 %.
- Fix: the CTLE devices were made four times wider with R_2 four times lower (gain unchanged), the
  buffer's low-pass resistor was halved with its capacitor doubled, and an rppd RC now filters the
  buffer sink's gate. The trim procedure gives 0.53 uArms at tt and 0.39 at slow_cold, but 0.63 at
  fast_hot, where the HF boost path (Gm2, R_hp and the replica) carries a quarter of the noise and
  the bandwidth reaches 1.7 GHz. The row stays open at fast_hot.
- Attempts, each a trim run at the three corners (input noise at tt, slow_cold, fast_hot in uArms;
  bandwidth at slow_cold in GHz):

  - CTLE three times wider, buffer resistor halved: 0.60, 0.43, 0.68; 0.88.
  - CTLE four times wider, sink-gate filter: 0.55, 0.39, 0.63; 0.83.
  - Gm1 at L 0.5 um, TIA at Wn 40 um: 0.49, 0.48, 0.58; 0.98, but slow_cold could not reach 59 dBOhm.
  - R_F span raised 2 dB: 0.50, 0.38, 0.59; 0.88.
  - Gm2 raised for more boost: 0.56, 0.40, 0.67; 0.94.
  - TIA at Wn 50 um: 0.56, 0.38, 0.67; 0.88.
  - Chosen, Gm2 between the last two: 0.53, 0.39, 0.63; 0.91.

Bandwidth at slow_cold
----------------------

- Failed: 0.80 GHz at slow_cold after trim, against 0.9 GHz.
- Cause: slow_cold trims to code 7, the highest R_F, and the TIA there has a quarter of its tt
  current; Gm1 at L 1 um added about 350 fF to the TIA output.
- Fix: Gm1 at L 0.5 um, the TIA inverter at Wn 40 um, and Gm2 raised for about 3 dB of boost.
  0.91 GHz at slow_cold. A larger TIA (Wn 50 um) was tried and lowered the bandwidth to 0.88 GHz
  through its own input capacitance.

Trim gate resistance
--------------------

- Failed: the plan asks for gate R_on under 5 % of its leg. For the 3.3 kOhm leg that needs a
  transmission gate of about 40/80 um at L 0.5 um (340 Ohm at slow_cold for 20/40 um), about
  600 fF of channel on the TIA output.
- Cause: at 1.08 V the gate's overdrive at mid-rail is under 0.2 V.
- Fix: none at that ratio. The gates are 8/16, 4/8 and 2/4 um, with R_on about 15 % of each leg at
  tt and up to 30 % at slow_cold, and the legs are shortened by the tt R_on. The trim procedure
  measures the codes around its prediction, and the steps stay monotonic (0.75 to 1.3 dB).

Offset loop hold gate leakage
-----------------------------

- Failed: a single hold transmission gate drooped the hold node by 4.5 mV/us at fast_hot with its
  input at 0 V.
- Cause: the off NMOS leaks about 10 nA at 85 C.
- Fix: two gates in series with the node between them pulled to vdd while holding; 0.27 mV/us.

Output buffer sink
------------------

- Failed: a sink copied directly from the bias reference (L 1 um) needed 240 um of width, and its
  drain capacitance held the follower to 2.5 GHz.
- Cause: the reverse short-channel effect rules out mirroring from an L 1 um reference into an
  L 0.3 um device.
- Fix: a PMOS mirror hands 10 uA to a local L 0.3 um diode, and the sink is 27 fingers of it.

Supply rejection in the offset loop's band
------------------------------------------

- Failed: -19.3 dB at slow_cold sample 28 and -20.4 dB at tt sample 28 in the psrr bench, against
  -20 dB, with the worst gain between 200 and 400 kHz.
- Cause: the bias reference current is (vdd - V_GS)/R, so it moves with vdd, and through the op-amp's
  tail and load it moved the op-amp output by -16 dB of vdd. Between the loop's crossover and the
  1 MHz low-pass the loop no longer corrects this, and the sink passes it to the input. With the sink
  gate held by a fixed source the same sample gave -33.5 dB, which located the path.
- Fix: an rhigh and cap_cmim filter (500 kOhm, 4 pF) on the op-amp's mirror gate. Worst sample now
  -22.3 dB at slow_cold. It slowed the start-up at slow_cold from 7.5 to 14.1 us, inside the 20 us limit.

False operating point
---------------------

- Failed: one mismatch sample at tt gave -7.2 dB of supply rejection at code 7.
- Cause: ngspice's operating point had out_n at 4.46 V, a solution outside every model's range.
- Fix: every bench sets out_p and out_n near 0.3 V with .nodeset, and a bench whose operating point
  has an output outside the rails stops with an error instead of giving a figure.

Op-amp compensation node
------------------------

- Failed: in the op-amp's block check ngspice reported a singular matrix at the node between the
  Miller capacitor and its nulling resistor, and a minimum antenna diode on that node cured it. In
  the whole receiver, that diode then stalled the start-up transient at fast_hot near 0.7 V of the
  ramp (no progress after 5 minutes).
- Cause: not found. The stall also came and went with the ESD diodes and with the tolerances, which
  points at the solver rather than the circuit.
- Fix: the diode is gone; the whole receiver's operating point converges without it, and the
  start-up deck feeds the supply through 0.1 Ohm as every other bench does, with current and charge
  tolerances of 100 pA and 1 fC. It runs in about 13 s at each corner, and the bench is bounded at
  5 minutes so that a stall fails.

Benches
-------

- The eye and trim decks saved only the outputs before their noise analysis, and ngspice then ran
  no noise analysis ("no data saved"). The save line now follows the noise analysis.
- The startup deck with a 2 ns maximum step ran for over 15 minutes without finishing; with a
  10 ns maximum step the 50 us record takes about 13 s.
