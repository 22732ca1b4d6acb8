Design failures
===============

Each entry gives what failed, its cause and the fix. The first cut's entries come first, and every
figure in them is from a schematic simulation. Whole-receiver figures come from the trim procedure (``python3 -m juniper_rx.trim --corner CORNER``)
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

Corners, low light and the drawn core
=====================================

These entries come from closing the corners and the mismatch on the schematic and then drawing
rx_core. Each figure names its run and says whether the core was the schematic (with estimated
wire loads dropped from the drawn blocks) or the extracted layout. Figures from the first cut are
quoted from the design review's second table.

CTLE gain following supply and temperature
------------------------------------------

- Failed: on the first cut the transimpedance at code 4 spanned 56.4 dBOhm (ss, 1.08 V, 85 C) to
  62.7 dBOhm (ff, 1.32 V, 0 C). In ``make crossed`` the CTLE alone moved from about 0.5 to 1.3 V/V
  over the same corners, while the TIA moved 2 dB with the rppd corner, which the trim removes.
- Cause: the CTLE's gain Gm1 R_2 follows the absolute transconductance of a self-biased inverter,
  which moves with the supply and the temperature far more than with the process.
- Fix: R_2 is now an rppd in parallel with a transmission gate of Gm1's length, whose gates sit on
  the rails. Its conductance follows the supply, temperature and process as Gm1 does, so the gain
  becomes largely a ratio of like devices. A pure gate overshot the other way (the gain rose at the
  slow corners), and the rppd share sets the balance. ``make chain`` (run 'chain corner grid')
  swept that share, the gate width and the boost at tt, slow_cold, fast_hot and the crossed
  slow_hot, fast_cold and fast_low_hot corners. The untrimmed spread at code 4 over those six
  corners is 3.9 dB on the extracted core (58.03 dBOhm at fast_low_hot to 61.96 at slow_cold, CI run
  of ``signoff run signoff/juniper_rx.toml``), and every one of them trims to a code from 2 to 6.
  Part of what is left comes from the 30 uA pedestal, whose current through R_F lifts both TIA
  outputs by an amount that follows the rppd corner.

Peaking of the trimmed response
-------------------------------

- Failed: the first cut peaked 2.3 to 3.3 dB between 400 and 750 MHz at every corner.
- Cause: the CTLE's Gm2 gave about 3 dB of boost on top of a TIA with a little peaking of its own,
  and the large C_hp loaded the TIA's output.
- Fix: Gm2 and its replica at half their width, and C_hp at half its area with R_hp doubled, so the
  zero stays near 1 GHz. Trim now prints the peaking as a record: 1.66 dB at tt, 2.02 dB at
  slow_cold and 0.90 dB at fast_hot after trim on the extracted core (CI run), so the 1 dB aim is
  missed at the slow corners (next entry).

Output level and the buffer sink at the slow corners
----------------------------------------------------

- Failed: on the first cut out_p and out_n sat at 0.136 V at slow_cold, with the follower's sink
  4 mV above V_DSAT. The same sink mirror also set most of the chain's raw offset: its local diode
  was one finger of 1.6 by 0.3 um.
- Cause: a 0.3 mA follower at L 0.3 um in the sink needed a large V_GS and V_DSAT, and the diode's
  0.48 um2 gave the two sinks a current mismatch of several percent, several mV at the outputs.
- Fix: the sink runs at 0.2 mA at L 0.5 um, 96 um wide, from a local diode of eight 2.4 by 0.5 um
  fingers fed with 40 uA, and the follower is 60 um wide. The eye bench prints the output level and
  the sink margin (V_DS less the model's vdss) as records: 0.198 V and 81 mV at slow_cold, 0.272 V
  and 134 mV at tt, 0.342 V and 171 mV at fast_hot on the extracted core (CI run). At zero light
  and without the pedestal, the outbuf block bench in ``make crossed`` still finds 40 mV at
  slow_hot and 35 mV at ss with bcs passives, because the TIA then sits lower; in the receiver at
  ss, 1.08 V, 85 C the eye bench finds 0.217 V and 65 mV (``signoff sim signoff/juniper_rx.toml eye
  --corner slow_cold --at temp=85``, extracted core). The raw offset bench
  (``raw_offset``, loop open) gives a sigma of 3.1 to 4.6 uA referred to the input over the three
  corners (CI run, 30 samples each), against 12.2 uA
  for the first cut at slow_cold.

Bandwidth and noise aims before drawing
---------------------------------------

- Failed: the aims of 1.1 GHz at the slowest corner, 0.5 uArms at the noisiest and 1 dB of peaking
  were not met together on the schematic. They are aims, not limits: the limits are 0.9 GHz and
  0.6 uArms.
- Cause: every inverter's speed follows its current, which moves about eightfold between
  slow_cold and fast_hot, so the boost and low-pass that open the slow corners widen the noise
  bandwidth at the fast ones. The buffer's follower and sink add noise that no low-pass before them
  removes.
- Attempts, each a schematic sweep of AC and .noise at every code, keeping the code nearest
  60 dBOhm, at tt, slow_cold, fast_hot, slow_hot, fast_cold and fast_low_hot. The first three were
  design scratch scripts that are not kept in the project; they measure as the trim bench does, and
  ``make chain`` then did the same sweep (it now sweeps the supply and temperature box instead):

  - TIA inverter at Wn 30, 40 and 50 um, Wp/Wn 2 and 3, L 0.2 and 0.25 um: the slowest bandwidth
    stayed between 0.89 and 0.97 GHz, and the worst noise between 0.53 and 0.61 uArms.
  - Gm1 at L 0.3 and 0.4 um to lighten the TIA's load: no gain in bandwidth (0.91 to 0.95 GHz).
  - Buffer low-pass capacitor at 121 fF: 1.03 GHz but 0.58 uArms; Gm2 at three quarters of the
    first cut's: 1.00 GHz, 0.60 uArms and 2.5 dB of peaking; a TIS 1.5 times wider: 0.91 GHz.
  - ``make chain``, 27 candidates of rppd share, gate width and boost: the widest bandwidth was
    1.03 GHz with 0.62 uArms, the lowest noise 0.51 uArms with 0.95 GHz, and the chosen candidate
    (rppd 14 um, gate 1.25 times, boost as before) 0.99 GHz, 0.55 uArms and 1.96 dB of peaking.

  On the extracted core after trim the slowest bandwidth is 0.981 GHz (slow_cold), the worst noise
  0.546 uArms (fast_hot) and the peaking up to 2.02 dB (CI run). The limits hold with about 9 %
  to spare; the aims stay missed after these attempts, and the drawing went ahead.

  The chosen set keeps the buffer capacitor at 150 fF, between the first and third attempts.

Wiring capacitance of the first drawn core
------------------------------------------

- Failed: on the first extracted core the bandwidth at slow_cold after trim fell to 0.844 GHz
  (``signoff sim signoff/juniper_rx.toml trim --corner slow_cold``), under the 0.9 GHz limit, from
  about 0.95 GHz on the schematic.
- Cause: every net that crossed rows was joined by spines at the core's edges, and the TIA output
  ran from the feedback legs at the bottom to the CTLE at the top. The extraction put 141 fF of
  wiring on tm, 68 fF on in and 38 to 57 fF on each trim-leg node.
- Fix: the trim gates face the feedback legs across one channel, the inverter rows share the
  channel above, and the CTLE's input devices sit in the inverter rows. Spines run over the
  devices near each net's terminals, and each track spans only its terminals. tm now carries
  38 fF, in 23 fF and each leg node 10 fF or less, and the bandwidth after trim is back to
  0.97 GHz at slow_cold on the extracted core.
- Left: the TIS input (sum) keeps 24 fF, 19 fF of it from the fringe between the PCells' Metal1
  and the TIS gate fingers. rep carries 6 fF more to vss than in, mostly the replica capacitors'
  own plates; the core's supply rejection meets its row with 9 dB to spare.

Drawing the core
----------------

- ``make layout`` hung at full CPU on some runs. The spine placement compared clearances with a
  strict inequality, so a spine exactly one pitch from its neighbour never cleared. A 1 nm tolerance
  fixed it.
- The first extraction had rep 14 fF and td 10 fF above in and tm. Main nets ran from the bottom of
  each channel and dummy nets from the top, beside the next row's tie strip. Each main and dummy
  pair now mirrors about the middle of its channel.
- LVS found one inverter NMOS short of its width: the ABBA loop ran over half the units. Each side
  now takes half of each device's units.
- LVS refused folded short legs (16.93 against 17.2 um): it compares length within 1 %, and a full
  0.27 um of head compensation is 1.6 % of R_0. Legs fold only above 26 um or where a row needs it,
  with the compensation capped at 0.9 %, so R_0 is drawn 0.7 % long.
- vdd met vss where the CTLE feedback gates' rail drops stood in one column. The drops now block
  each other's columns.
- DRC EXTB.c, pSD.b, Sal.d and Sal.e from tie strips within 0.31 um of an rppd; V2.a, V2.b and M2.b
  from two straps meeting a track 0.15 um apart; M2.d and M3.d from via-stack pads of 0.08 um2; and
  off-grid tie strips. The strips end at their device runs on the 5 nm grid, such straps share one
  via, and the pads reach further into the row.
- vdd and vss were first drawn 0.3 um wide like signal tracks. They are now 1 um tracks and 2 um
  spines. The extraction is capacitance only, so the rails' drop is not checked.

Low light and the held loop
---------------------------

- Failed: with the first cut's 10 uA pedestal, 8 of 30 samples at slow_cold had the sink off at
  0 uA and one gave 74 bit errors at 5 uA average (design review, second table). At fast_hot the
  op-amp's output device left saturation at 0 uA.
- Cause: the raw offset (12.2 uA sigma at slow_cold on the ``raw_offset`` bench with the first
  cut's blocks) exceeded the pedestal, and the pedestal followed vdd through bias.
- Fix: the buffer sink's offset was cut (above), and the pedestal is now about 30 uA from a V_GS
  over R reference fed from its own mirror and started by a 0.8 MOhm rhigh, against 4 sigma of
  about 24 uA. The sink is 12 by 0.5 um with 1.2 kOhm, so it keeps 75 mV above V_DSAT at 175 uA at
  slow_cold and leaves the op-amp's output stage saturated at 8 uA at fast_hot. A schematic A/B of
  the trim at fast_hot gave 0.5718 uArms with the new sink and pedestal against 0.5736 with the old.
- The op-amp's XM8, resized alone to 32 by 4 um, put 11 mV of offset at the output at fast_hot and
  0 uA, because its V_GS fell 0.1 V below the mirror's and pushed XM7 toward triode. The mirror and
  XM8 now run at equal current density in 8 by 8 um units.
- The first pedestal reference moved 6 to 7 % for 10 % of vdd, because its stack was fed by a
  resistor from vdd. Fed from its own mirror it moves 2.4 %.

Re-enable after a freeze
------------------------

- Failed: the first cut kicked the output by 102.6 mV at tt on re-enable after 22 us frozen with
  the light moved to 40 uA and back (``startup`` bench as it stands now, first-cut netlists).
- Cause: the op-amp integrated to its rail while the loop held.
- Fix: while dcoc_en is low two NMOS switches hold the op-amp's inputs on 1 pF each and 0.1 pF
  feeds its output back to the inverting input, so it parks at the held sink gate. With 0.5 pF the
  parking capacitor coupled the outputs' common-mode ripple into the op-amp's output while the
  loop was closed and cost 3 dB of supply rejection. The stability bench's parked loop needed ties
  to the held levels, because its hold nodes float at DC, and on the extracted core
  ``.option noopiter``, because its first Newton step met a singular matrix.

Planted fault stopped the stability bench
-----------------------------------------

- Failed: with the op-amp inputs swapped, the faults check of signoff/juniper_rx.toml reported an
  error instead of a catch, because the stability command stopped on the first loop it could not
  judge.
- Cause: in the faulted copy the offset loop latches and drives the main TIA out of its linear
  range, so at codes 6 and 7 the TIA's loop gain never reaches 1 (0.78 and 0.38 at 1 MHz), and the
  margin measurement raises for a negative-feedback loop with no crossing.
- Fix: a loop that cannot be judged prints nan, which signoff takes as no value, so its row fails
  while the other loops are still measured; a failed simulation still stops the command. The
  faulted copy now fails dcoc_phase_margin and the fault is caught.

Supply rejection through the op-amp's mirror
--------------------------------------------

- Failed: the op-amp's mirror gate pb carried 5 % of the supply ripple from 250 kHz to 2 MHz, which
  reached the sink gate.
- Cause: a single L 1 um XM1 of about 600 kOhm loaded pb.
- Fix: XM1 is two self-cascoded fingers, and pb has 1 pF to vdd. The nominal die at 120 uA, code 7,
  slow_cold went from -27.5 to -28.6 dB with the other fixes of this section.

Eye bench time on the extracted core
------------------------------------

- Failed: the eye bench took 11 minutes a corner on the extracted core, against about 3 on the
  schematic, which would have put CI over its 30 minutes.
- Cause: Magic extracts every finger as a device, so the core has 174 transistors against 50 in
  the schematic, and ngspice held its step at the 4 ps print step.
- Fix: the eye benches cap the step at 10 ps (5 ps at 2.5 Gb/s), 80 points a bit, which the eye
  measurement interpolates at 32 phases.

Block benches
-------------

- The op-amp's block bench met a singular matrix at the Miller zero node at slow_cold and inside
  the filter resistor at fast_hot, with its output held by a DC-only loop. A .nodeset on the output,
  the sink gate and the zero node cured it. The bias bench met the same with the op-amp as an
  open-loop load, and now connects it as a follower.

Model time step at a pin edge
-----------------------------

- Failed: with the first model, the logic bench (``python3 -m juniper_rx.logic``) stopped at the
  first trim pin edge with "timestep too small" at the model's implicit equation; in decks of the
  model alone, a code change took 4,600 to 180,000 steps over 50 ns.
- Cause: the TIA's charge terms were divided by w0, which follows the trim pins, so every pin edge
  moved the charge and OpenVAF's implicit equations.
- Fix: the charge terms are scaled by a fixed 2 pi 1 GHz and w0 multiplies the other terms, which
  leaves the equations unchanged (equal AC at every code); a code change now takes 70 to 80 steps.
  The model also had no DC solution with dcoc_en low, and its frozen loop now keeps 1e-9 of the
  closed loop's terms.

CTLE form of the model
----------------------

- Failed: a gain, one zero and two real poles missed the CTLE's in-place response by 63 to 105 %
  up to 2 to 4 GHz at tt, and the whole model then read a bandwidth 22 to 36 % low (fits of the
  block files of ``signoff sim signoff/juniper_rx.toml model --corner tt``, extracted core).
- Cause: the TIS stage's feedback gives a complex pole pair (Q near 0.86 at tt), and the boost
  through C_hp a zero and pole near 0.3 GHz.
- Fix: the CTLE is a gain, the boost's zero and pole and a pole pair (fit.ctle_pair), and the
  follower a pole pair, its input RC and the follower pole together.

Fit band of the model
---------------------

- Failed: with the signal path fitted from 20 MHz to a fixed 2 GHz, the CTLE fit missed by 20 % at
  slow_cold, whose bandwidth is 0.79 to 1.03 GHz, and the bench stopped.
- Cause: above one and a half times the bandwidth the blocks' higher poles show, and at slow_cold
  2 GHz lies well above that.
- Fix: the band ends at 1.5 times the receiver's bandwidth at that code and corner. The bandwidth
  errors are then -2.3 to +0.8 % at slow_cold, -2.0 to -1.4 % at tt and -3.2 to +0.5 % at fast_hot
  (``signoff sim ... model``, extracted core).

PRBS-15 record of the model
---------------------------

- Failed: the model's PRBS-15 transient (two periods, 55 us) had not finished after 12 minutes.
- Cause: a PWL source of 65,000 points, which ngspice searches at every time step.
- Fix: the photocurrent comes from an XSPICE filesource, which steps through its file; the record
  takes about a minute.

R_F fault drawn in the layout alone
-----------------------------------

- Failed: the planted fault that lengthens the TIA's fixed R_F leg tenfold in layout/core.py alone
  was to fail the transimpedance row, but no bench ran on it.
- Cause: the extraction that juniper_rx.toml simulates matches the layout against the schematic
  first, and that match compares each rppd's W and L ("XTM/XR0 is rppd W=2 L=17.2 in the
  schematic and W=2 L=171.73 in the layout").
- Fix: two faults. rf_leg_ten_times enters R_0 ten times too long in spice/tia.spice; the core is
  drawn from that netlist, so it matches, and the transimpedance row fails on the extracted core
  (63.3 dBOhm at code 0 at tt in ``signoff sim ... trim`` on a patched copy; 61.04 to 66.45 dBOhm
  over the corners in the faults check of ``signoff run``). rf_leg_drawn_long keeps the layout-only slip and is caught by lvs in
  signoff/rx_core.toml.
- Later: with the finer trim legs the tenfold leg made one step deck at fast_hot stop on a singular
  matrix, which voids the run instead of failing the row, so signoff counted the fault as not
  caught. The fault is now rf_leg_transposed, R_0 entered as 41.3 um for 14.3 um, which fails the
  row at tt (64.01 dBOhm) and fast_hot (62.20 dBOhm) with every deck running (``signoff sim ...
  trim`` on a patched copy).

Layout builds side by side
--------------------------

- Failed: with two layout faults in signoff/rx_core.toml (``signoff run signoff/rx_core.toml`` in
  ``bash .ci/run``), the build of missing_contact stopped with
  "No such file or directory: '/tmp/via_stack_code_pre.py'", which the faults check counts as no
  catch.
- Cause: the kit's PCell library writes each preprocessed module under one fixed name in the
  temporary folder and removes it after import, and the faults are built at the same time.
- Fix: layout/core.py gives the library a temporary folder of its own for the import. Three builds
  started together by hand then all finished, and both faults were caught in the next CI run.

Measurements and the photodiode bias
====================================

These entries come from mending the eye and operating-point measurements and adding vpd. Figures
are from ``signoff sim`` on the extracted core unless an entry names another run.

Eye checked past the stimulus
-----------------------------

- Failed: the 2.5 Gb/s eye (the stretch row) read -0.29 mV with one bit error at tt, and the README
  listed it as missed.
- Cause: the measurement checked every bit up to the end of the record, but the PRBS source ended
  at 274.0 ns and held its last level, a 1, to the record's end at 275 ns, where the pattern expected
  a 0. The 1.25 Gb/s benches had the same boundary and passed because their held level matched.
- Fix: ``eye()`` takes the number of bits the stimulus carries and checks only those, and the
  stimuli run 16 bits past the record. eye_2g5 then read 10.10 mV at tt with no error, 3.36 mV
  at slow_cold and 8.69 mV at fast_hot (``signoff sim ... eye_2g5 --corner tt,slow_cold,fast_hot``,
  on the core as drawn before its rails were resized).
- The model's PRBS-15 record had the same boundary: its source ended 2 ns before the record. At tt
  the wander read 3.14 mV with the old source and 0.77 mV with the bits past the source left out
  (the same fitted card run both ways, outside CI), so the wander recorded before was mostly those
  bits. The model's source now runs past its record as well.

False operating point in a mismatch sample
------------------------------------------

- Failed: sample 237 of 300 at fast_hot read -10.0 dB of supply rejection, flat from 1 kHz, and
  passed as a result.
- Cause: ngspice had found a point with the sink gate at -2.2e14 V and the op-amp output at
  -0.33 V, and the bench's rail check read only the outputs.
- Fix: every operating point is dumped node by node (``print all``) and the run is void when any
  node lies more than 0.1 V outside the rails; the sink gate and the op-amp's output start at
  0.62 V. A ``save`` before an ``op`` limits what ``print all`` sees, so the block decks that saved
  a few vectors now save after the point or save all.
- A start on the op-amp's output alone met a singular matrix at its Miller zero node in the TIA
  loop decks of the stability bench at slow_cold on the schematic (``signoff sim ... stability
  --schematic``), and ngspice.run counts that warning as a failure. The zero node, which sits at
  the output's level at DC, now starts at 0.62 V too, and the bench runs.

Photodiode cathode on a quiet node
----------------------------------

- Failed: with the photodiode's cathode on a quiet board net, the supply rejection was -11.8 dB
  at slow_cold, code 7, 200 MHz (runs outside CI on the drawn core, before vpd).
- Cause: the replica of the photodiode's capacitance and the benches' cathode both sat on vdd; a
  cathode moved off vdd left the replica alone on the ripple.
- Fix: the cathode bias pin vpd from pdbias, with the replica returned to vpd. With the cathode on a
  quiet node the nominal die now reads -28.6 dB at tt, -26.4 dB at slow_cold and -31.3 dB at
  fast_hot (``signoff sim ... psrr --samples 0``, extracted core as drawn before its rails were
  resized).

Filter capacitor of pdbias
--------------------------

- Failed: a feed of about 200 Ohm with 20 to 25 pF, as planned, cannot keep vpd above 0.7 V at
  1.1 mA at ss, 1.08 V, 85 C and still hold the filter corner at 30 MHz at ff, 1.32 V, 0 C.
- Cause: the feed PMOS's on-resistance spreads about 1.6 times between those two corners, and at
  1.1 mA it nears saturation at the slow one. A 200 Ohm feed with 25 pF gave 0.65 V there, in
  scratch runs of the block deck on the schematic that are not kept.
- Fix: the feed is 88 um by 1 um (133 to 214 Ohm), and the capacitor 42 pF, a thin-oxide PMOS in
  inversion of 880 um by 4 um, which leaks about a ninth of an NMOS of the same area at fast_hot.
  Every block figure meets its range at the twelve corners of ``make crossed`` (schematic). Its gate leakage,
  which also flows in the feed, is 1.38 uA at fast_hot.
- Wide single-finger PMOS in the scratch sweeps (schematic, not kept) did not lose resistance as W
  grew, because the model depends on the finger width; the feed uses fingers of 4 um and the
  capacitor 10 um.

String test in the psrr deck
----------------------------

- Failed: the first psrr deck with the quiet cathode stopped at every corner with "vector vpd is
  not available".
- Cause: ``if $cathode eq 'vpd'`` made ngspice evaluate vpd as a vector.
- Fix: the loop runs over 0 and 1 and tests a number.

The drawn core's rails
======================

These entries come from sizing the core's rails and interleaving its TIA NMOS pair. The figures
are from ``make ir`` (the offset bench at fast_hot on rx_core extracted with wire resistance) unless
an entry names another run.

Rails of the drawn core
-----------------------

- Failed: each rail was one 0.6 um Metal2 bar with four Via2 and four Via3 at each spine, labelled
  on the left spine alone, against 12.5 mA of supply current at fast_hot; the kit's rule allows
  about 1.2 mA in that bar at 105 C. ``make ir`` on that layout gave 85.9 mV of vdd drop, 57.6 mV
  of vss rise, and a main sink at 0 uA of 14.3 uA against 30.6 uA with capacitance only. The
  offset deck read it as 34.8 uA, since it takes v(ss) against ground and so counted the 23 mV of
  vss rise under the sink's resistor as current; the record gives both.
- Cause: the bars were drawn for a few mA without a current budget, and Magic's resistance
  extraction puts a port's node at its first label, so the core is fed from one side whatever
  labels follow: a second label on the right spine alone changed no figure, and with the right
  label first the deck read the sink as 58.6 uA.
- Fix: the layout script holds a table of each half row's supply current at fast_hot, and each
  bar is sized for both halves, since one side may feed it: Metal2 and Metal3 of 4.65 um (vss) and
  4.68 um (vdd, drawn 10.5 um, as deep as the pmos row's capacitors) with Via2 along them, Metal4
  and Metal5 wherever no other net or capacitor lies, two rows of Via1 on the tie strips, and Via3
  arrays at the spines for the whole current. vdd and vss are labelled on both spines. ``make ir``
  now gives 5.6 mV and 8.3 mV, and a sink of 29.6 uA (32.2 uA as the deck reads it) against
  30.6 uA; with the right label first the drops are the same and the deck reads 32.8 uA.
- Attempts, each the bench of ``make ir`` read at 0 uA (vdd drop, vss rise, sink as the deck reads
  it):

  - Metal2 and Metal3 of 2.33 um, sized for each half alone: 23.9 mV, 22.8 mV, 33.1 uA.
  - Sized for both halves, with Metal4 on the vdd bar: 12.0 mV, 14.1 mV, 32.1 uA.
  - The same at 1.8 times the width: 8.0 mV, 10.9 mV; the rest lay in the devices' source stripes.
  - Metal4 wherever free on both bars and two rows of Via1: 9.9 mV, 9.5 mV, 31.3 uA.
  - The TIA NMOS pair interleaved in two-finger units, so that no source stripe serves two fingers,
    the vdd bar grown to the pmos row's far side and Metal5 added: 5.6 mV, 8.2 mV, 32.2 uA.

Metal1 of the device cells
--------------------------

- Failed (open): the PCells' source and drain stripes and the tie stubs are 0.16 um of Metal1 and
  carry more than the kit's 1 mA per um at fast_hot: 0.75 mA in the TIA NMOS's inner drain stripe
  (4.7 mA/um), 0.38 mA in its source stripe, 0.62 mA in the CTLE's inner stripe and about 0.35 mA
  in the PMOS stripes (device currents at the offset bench's operating point, schematic).
- Cause: the rail work sized the bars, spines and vias; the stripes inside each device cell come
  from the kit's PCell as drawn.
- Fix: none yet. It needs straps on a second metal over each finger, or more and narrower
  fingers, which is device-level work still to do.


CTLE gain over supply and temperature
-------------------------------------

- Failed: trimmed once at 1.2 V and 27 C and held, the receiver read 58.20 dBOhm at tt, 1.08 V,
  85 C and 61.05 at ff, 1.32 V, 0 C (design review, row 24). At code 4 the whole chain moved
  -1.55 to +0.73 dB over the box at tt and -1.88 to +0.88 dB at ss about its 1.2 V, 27 C value,
  and the CTLE's share in the chain moved -1.5 dB at tt from 0 to 85 C and +0.7 dB from 1.32 to
  1.08 V at 0 C.
- Cause: Gm1 R_2 with R_2 an rppd of 1.8 kOhm beside a gate of 5 and 10 um at L 0.5 um. Gm1's
  transconductance falls with temperature and at low supply, and the rppd share holds still. The
  gate's NMOS and PMOS carry a body effect that Gm1's devices do not, so at ss, 1.08 V and 0 C the
  NMOS is almost off and the gate does not follow Gm1 either.
- Fix: R_2 is a 6.1 kOhm rppd (2 by 72 um) beside an NMOS gate of 20 um at L 1.4 um and a PMOS
  gate of 15 um at L 0.28 um, with Gm1 widened to 8.5 and 17 um. The long NMOS has a low V_T and
  follows mobility, and the short PMOS near its threshold opens with supply and temperature faster
  than Gm1 gains, so their shares cancel the drift. At code 4 the whole chain now moves -0.32 to
  +0.04 dB at tt, -0.42 to +0.08 dB at ss and -0.27 to +0.05 dB at ff (``make chain``, run 'chain
  box grid', schematic with the high-light load estimate), and the CTLE's share in the chain +0.10
  to -0.24, +0.14 to -0.33 and +0.09 to -0.24 dB. ss at 1.32 V and 85 C is 0.03 dB past the CTLE's
  +-0.3 dB aim; the chain is inside its budget of +-0.4 dB. On the CTLE's own bench (a TIA at code
  4 without the pedestal, benches/blocks/ctle.sp) the spread over the box is 0.50, 0.76 and 0.28 dB
  at tt, ss and ff, against 1.87, 2.28 and 1.60 dB before.
- Left open: the skewed processes, which no field row runs. At code 4 with typical passives the
  chain moves +0.52 to -0.57 dB over the box at sf and -0.68 to +0.24 dB at fs (scratch run of
  the chain's deck, schematic), because the cancellation rests on the balance of the NMOS and PMOS
  gates. With the landing and correction budget a part there would read about 59.2 to 61.0 dBOhm
  at worst.
- Attempts, each over the three processes at the test point and the four corners of the box, at
  code 4 on the whole receiver (schematic, scratch sweeps outside the project unless named):

  1. The rppd's length (14 to 90 um), the gate's width (1 to 3.25 times 5 and 10 um) and Gm1's
     width (1 to 2 times). On the CTLE's own bench the drift fell to 0.14 dB (Gm1 twice as wide, a
     60 um rppd, the gate 2.75 times), but on the whole receiver the same sizes drifted +1.7 dB at
     ss, 1.08 V, 0 C: there the pedestal's 30 uA through R_F moves the CTLE's input off Gm1's trip
     point, and the nearly-off gate follows. The flattest that kept the gain within 1.5 dB drifted
     -0.62 to +0.70 dB; the flat ones lost 5 dB of gain, which R_F cannot make up without the
     bandwidth.
  2. An rsil leg (+3100 ppm/K) in series with the rppd, 90 to 210 um at 0.5 um, so that R_2 rises
     with temperature as Gm1 falls. The drift at 1.32 V went to +-0.2 dB, but (1.08 V, 85 C) still
     read -0.5 to -1.1 dB below the test point, and the flat candidates again lost 3 to 5 dB.
  3. The gate at L 1 and 1.5 um, for a lower V_T against the body effect. The temperature drift
     fell (-0.4 dB at 1.32 V) but the supply drift grew (-0.6 to -1.3 dB at 1.08 V) and the gate's
     channel raised the peaking to 4 to 6 dB.
  4. A search over each gate device's width and length apart, with the rppd, rsil and Gm1 widths
     (Nelder-Mead on the same 15 points, about 120 evaluations a start). With rsil it reached
     0.33 dB of total drift; without rsil 0.18 to 0.36 dB, with the NMOS long and the PMOS short.
     The drawn sizes are those of that search rounded, with the junction areas of two fingers, and
     ``make chain`` sweeps their neighbours on the box.

Trim steps and landing
----------------------

- Failed: with binary legs of 7, 3.5 and 1.75 times R_0 the steps ran 0.69 to 1.32 dB, so a part
  could land up to 0.6 dB from its target at test, more than the field budget's +-0.3 dB.
- Cause: legs sized for a 6 dB span, when the process spread at the test point that the trim must
  cover is about 2.4 dB once the drift is out of the CTLE.
- Fix: legs of 15.2, 7.6 and 3.8 times R_0 (R_0 1.89 kOhm, legs of 100, 49.9 and 24.9 um): the
  steps are 0.42 to 0.62 dB and 0.45 to 0.60 dB over codes 1 to 6 (trim bench at the locked and
  crossed corners, extracted core), and every corner trims to a code from 2 to 6. The procedure
  predicts with the new leg ratio (0.066 of G_0 a code).

Bandwidth with the high-light load
----------------------------------

- Failed: with the high-light parts' estimated off-state load (80 fF on each TIA input, 30 fF on
  each TIA output) the receiver at ss reached 0.899 GHz at its trimmed code 2 at 1.08 V and 0 C,
  at the 0.9 GHz limit (scratch run of the chain's deck at code 2, schematic).
- Cause: the TIA alone reaches 0.912 GHz there with the load, the CTLE's boost lifts the chain to
  0.937 GHz, and the output buffer's 150 fF input low-pass took it back to 0.899 GHz; its RC also
  loads the CTLE's output.
- Fix: the low-pass capacitor is 100 fF. The same run gives 0.939 GHz with the load, and the
  greatest noise over the box at the trimmed codes rises from 0.530 to 0.555 uArms. The output
  buffer's own bench (benches/blocks/outbuf.sp) reads 2.39 GHz at tt and 1.95 GHz at slow_cold,
  against 2.07 and 1.70 GHz.
- Attempts (scratch runs on the same points, schematic, with the load):

  - trim gates at 0.7 and 0.5 times their width: 0.913 and 0.919 GHz;
  - Gm2 1.25 times as wide: 0.911 GHz with 2.7 dB of peaking; C_hp 1.33 times: 0.899 GHz;
  - the TIA inverter 1.2 times as wide: 0.897 GHz;
  - a search over R_F's scale, both feedback gates, the rppd of R_2, Gm1 and Gm2, with the least
    bandwidth raised with the drift, noise and gain held (Nelder-Mead, 64 evaluations): 0.907 GHz.

Correction of the procedure
---------------------------

- Found: the step-to-50 MHz difference at the test point is -0.07 dB at tt, +0.04 dB at ss and
  -0.17 dB at ff (field bench, extracted core). The procedure adds the tt value to every step, so
  the correction applied with the wrong sign moves the landing by only 0.14 dB, inside the budget,
  and the field rows would not catch that slip. The planted fault of the field rows is instead the
  part left at rx_ctrl's reset code.

Power-down and the register's reset
===================================

These entries come from adding power-down, its wake timer and the register's reset synchronizer.
Figures are from ``signoff sim signoff/juniper_rx.toml pd`` and ``trim`` at the corner named
(schematic with the extracted core) unless they say otherwise.

Wake timer
----------

- Failed: with the timer's discharge device at 0.5 by 16 um the wake lasted 14.3 us at fast_hot,
  16.4 us at tt and 18.5 us at slow_cold, while the loop took 13.9 us to settle at slow_cold after
  the release, so the wake could end before the loop had acquired.
- Cause: the copy of the bias reference ran about twice the 40 nA estimated, because the long
  device's threshold lies below that of the L 1 um reference.
- Fix: L 40 um. The wake lasts 33.2, 35.3 and 36.6 us at fast_hot, tt and slow_cold, about twice
  the slowest settling.

Operating point on the switched supply
--------------------------------------

- Failed: at slow_cold every step deck of the trim stopped on "singular matrix" at a node inside a
  trim leg of the extracted core, and ngspice.run voids such a run. With the switched supply
  started at vdd the trim ran, but the stability bench then met the same warning at the op-amp's
  Miller resistor after each reset at slow_cold, and without that start at trim legs at tt and
  slow_cold.
- Cause: the core now runs from the header's drain. The first Newton step of an operating point
  leaves a node that only off devices reach without a conductance, and which node that is depends
  on the starting values.
- Attempts: the switched supply started at vdd in every bench (kept, it helps the trim); the
  stability decks straight to gmin stepping (``.option noopiter``), which ran but moved the faulted
  copy of swapped_opamp_inputs onto other operating points.
- Fix: ``rshunt=1e12`` in the [spice] options of signoff/juniper_rx.toml and
  signoff/juniper_rx_macro.toml, 1 TOhm from every node to ground. It carries 1 pA at 1 V, against
  nA of leakage at the hold node, and moved the TIA's loop gain by under 0.1 % in the run
  compared.

Light during power-down
-----------------------

- Failed: the pd bench's first schedule kept 100 uA of light for 1.1 us into the power-down, and
  vpd fell to -2.3 V.
- Cause: an ideal current source drains the 42 pF filter once pdbias's feed opens. A real
  photodiode forward-biases and carries its own current instead.
- Fix: the bench turns the light off with pd and back on 1 us after the release, once the feed is
  closed again, and the datasheet gives the power-down current without light.

Model's released loop
---------------------

- Failed: the model's first power-down equation pulled the loop's integrator and sink gate to 0,
  which in the model is the loop's state at its reference photocurrent, not a sink carrying nothing.
  It woke already near the answer, so its 20 us check would have passed with a loop that did not
  acquire at all.
- Fix: power-down pulls both to the level at which the model's sink carries no current, as the
  transistors' sink gate falls to vss. Waking at 40 uA the model then shows 34 mV of offset before
  the loop settles (logic bench).

Synchronizer fault in the logic bench
-------------------------------------

- Failed: with one synchronizer flop the register took the bench's scrambled word on the second
  edge after a release, which set pd for 20 ns before the stored code cleared it. The model's
  outputs and loop switched within a few ps of that pulse, ngspice cut its time step after Icarus
  had gone past the next edge, and the run stopped on "time reversal in Icarus Shim VPI". The
  fault then counted as not caught, since a run that stops is no failed check (first clean CI run
  of this change).
- Fix: the model's power-down follows its pin through a 10 ns lag, as the header's gate ramps in
  the transistors. The faulted bench now runs through and reports 10 failures (the held-edge
  checks), and the bench without the fault still passes its 85 checks.

Latched loop with no value
--------------------------

- Failed: the faulted copy of swapped_opamp_inputs latched at slow_cold and 100 uA with the op-amp's
  output at the switched supply (1.067 V) and the outputs 193 mV apart. |T| stayed below 1 with a
  positive real part, and the margin measurement gave no value there, which leaves
  dcoc_phase_margin unmeasured rather than failed, so the fault check would not count the fault as
  caught (``signoff sim ... stability`` on the faulted copy).
- Cause: the measurement read a latched loop's margin from the sign of T alone, and a loop railed
  high can show either sign once its gain has collapsed.
- Fix: a loop whose |T| stays below 1 over the whole sweep has no gain at its operating point and
  reads 0 deg; one whose |T| stays above 1 still cannot be judged. The faulted copy now reads -95.7
  to 0 deg over the three corners, and the design's margins are unchanged (80.99 deg at worst).

Bandwidth behind the header
---------------------------

- Failed: with a header of 800 by 0.2 um the switched supply sat 11 mV below vdd at slow_cold, and
  the bandwidth at the trimmed code fell from 0.980 to 0.938 GHz in the locked row and to 0.951 GHz
  over the field box (clean CI run of that change, extracted core). The slow_cold part also moved
  from code 2 to code 3, since the steps fell by 0.07 dB and it sat midway between the two.
- Cause: at ss, 1.08 V and 0 C the inverters run close to their headroom, and the chain loses about
  3 % of bandwidth for 10 mV of supply (scratch AC runs at code 2 on the schematic: 0.962 GHz behind
  the header, 0.992 GHz without it). A decoupling capacitor on the switched supply changed nothing,
  so the loss is the DC drop and not the header's impedance.
- Fix: the header is 4000 by 0.3 um, the length with the least leakage for its resistance among
  0.13 to 0.5 um. It drops 3 mV at slow_cold, 8 mV at tt and 16 mV at fast_hot (scratch operating
  points at 100 uA, schematic core), and the same AC runs
  give 0.984 GHz. Its leakage leaves 0.72 uA in power-down at fast_hot against 0.26 uA before
  (pd bench).

