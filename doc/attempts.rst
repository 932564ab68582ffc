Attempts on missed rows
=======================

Each row that the first transistor cut misses at some corner is listed in ``signoff/pending``. The attempts made on it so far are recorded here, each with what was changed and the figure after it. Figures come from ``signoff sim signoff/channel.toml BENCH --corner C`` on the tree of that attempt, or from the whole sign-off run recorded in the README where that is said.

ENC
---

1. The first CSA pair and rail: 8525 e at tt, 10189 e at ss_hot, 8381 e at ff_cold and 8382 e at ss_cold. The fold sink's 1:53 mirror carried the bias noise into the signal branch.
2. RC filters on every CSA gate that feeds the signal branch, with bypasses closed while ``csa_rst`` is high: 1247 e at tt and 3999 e at ss_hot.
3. Filtered copies of ``ib`` for every mirror in the rail: 1247 e at tt, 1856 e at ss_hot, 1574 e at ff_cold, 1686 e at ss_cold.

In the whole sign-off run the figures are 1170 e at tt and 1557 to 1778 e at the other corners. What remains is the rail's own gate and cascode sinks, its shunt amplifier and the CSA's fold sink. A slower rail filter needs a start-up bypass, and the rail has no control pin for one.

4. The dummy trimmed to the detector, which removes most of the rail's noise through the dummy's error at the cap corners, with the rail's regulated source and the CSA's cascoded bias: 1202 e at tt, 1364 e at ss_hot, 1012 e at ff_cold and 1132 e at ss_cold (``signoff sim signoff/channel.toml enc --corner C``). The row is met at every corner there.

Nonlinearity
------------

1. The channel as it stands: 0.63 to 0.78 %FS at tt, ss_hot and ff_cold and 2.10 %FS at ss_cold, where the held gain is 7.5 mV/fC and the peak detector's 1 V step is slew limited. No change aimed at this row has been tried yet.
2. The detector's main drivers three times wider: 1.20 %FS at ss_cold, but the detector's phase margin fell to 37.4° at ss_cold and 40.7° at tt. Not kept.
3. Larger hold capacitors with degenerated split tails, then the main drivers split into copies of their diode: 0.46 to 0.87 %FS at ss_cold with 47 to 52° of margin, but the chain at tt held the 2 fC event 5 mV high. Not kept.
4. The main path as it was, with a slew-boost rectifier driving two extra copies of each charging driver (kept): 0.114 %FS at ss_cold, 0.153 at tt, 0.164 at ss_hot and 0.136 at ff_cold, with 49.0 to 50.6° of margin and 4 events held in the chain at tt. It costs 11 µA.

Disturbance and its mismatch run
--------------------------------

1. The rail as designed: 0.55 to 6.4 fC over the corners, and 0.27 to 1.15 fC over 19 mismatch samples at tt. ``vq`` moves 6 to 14 mV for the 100 mV step, because the rail's source has about 7 kΩ of output resistance and 36 to 39 dB of vdda rejection at 20 MHz. No change aimed at this row has been tried yet. Sample 12 of the mismatch run has no operating point (Newton, gmin stepping and source stepping all fail), which voids that sample in both mismatch rows.
2. A gain-boosted cascode on the rail's source, in three forms (a booster of the same size as the level shift, one with a 3.25 kΩ source resistor and cascoded sinks, and one with a vss-referred cascode bias and 2 pF from the cascode gate to vdd): the source's dc output resistance rose from 7.7 kΩ to at most 79 kΩ, but its admittance at 20 MHz stayed at 275 to 460 µS through the cascode's 0.1 pF gate-drain capacitance to ``vq``, and the rejection at 20 MHz fell to 31 to 35 dB. None was kept.
3. The rail's nfet cascodes referred to vss through a resistor drop on ``ib`` and the shared mirror gate shielded by a cascode (kept): on the rail's own bench at tt the step charge fell from 83 to 60 fC and the source's change from 29.6 to 25.3 µA. ``supply_step`` at tt went from 0.53 to 0.48 fC and at ff_cold from 5.8 to 4.8 fC.
4. The bias block cascoded throughout on low-threshold pfet mirrors (kept): the outputs' supply sensitivity fell from 1.1 to 1.6% to 0.04 to 0.06% per 100 mV, and the rail's source change at tt from 29.4 to 11.8 µA, but the step charge only from 59.7 to 51.4 fC and ``supply_step`` at ff_cold from 5.4 to 5.3 fC. What remains is the rail source's own 8.5 kΩ and the CSA pair's own draw, which changes 13 µA per 100 mV.

5. The inputs moved from 0.3 to 0.2 V, so that the rail's source has at least 0.45 V at 1.71 V (kept): with the rail unchanged, the rail's own bench at tt read a source change of 9.1 µA per 100 mV (10.9 kΩ) and a step charge of 53 fC, and the CSA pair's draw still moved 13.2 µA per 100 mV.
6. The dummy trimmed to the detector with a code from a 10 pF MIM array of the bench (kept): on the old rail ``supply_step`` read 0.44 fC at tt (code 15), 0.71 fC at ff_cold (code 20, where the untrimmed dummy gave 4.04 fC), 0.53 fC at ss_hot and 0.30 fC at ss_cold (code 10), with ``vq`` still moving about 5.5 mV.
7. The CSA bias cascoded (kept): the pair's draw change fell from 13.2 to 1.1 µA per 100 mV at tt, and each input current's from 6.6 to 0.53 µA.
8. The rail's source saturated behind a regulated cascode (kept, see the rail's step charge below): ``supply_step`` read 0.23 fC at tt, 0.28 fC at ss_hot, 0.19 fC at ff_cold and 0.28 fC at ss_cold, at the chosen codes, and 0.19 to 0.29 fC over the 20 mismatch samples at tt, each keeping code 15 (``signoff sim signoff/channel.toml supply_step --corner C`` and ``--samples 20``). Both rows are met there.

The first four attempts needed a source whose admittance stays under about 30 µS at 20 MHz with 0.3 V across it at ss, −20 °C and 1.71 V, which none of them reached. The headroom of attempt 5 let the source saturate, and the trim took away the corners' dummy error, which no rail alone could.

Rail step charge
----------------

The rail's own row asks that a 100 mV, 1 ns vdda step move ``vq`` by at most 0.2 mV (2 fC on each 10 pF input). Each figure below is the rail bench's worst of the two steps (``signoff sim signoff/channel.toml rail --corner C``).

1. The rail of the first cut at the new input level: 53 fC at tt, with the source in triode, 10.9 kΩ, and the worst vdda rejection below 20 MHz at 21.8 dB.
2. The source as four pfet_01v8_lvt quarters at L = 2 µm behind a pfet_01v8_lvt cascode of L = 1 µm, biased so that the source keeps about 0.27 V (V_DSsat 0.14 V) at tt and 0.21 V (0.11 V) at ss, −20 °C; the gate diode at 9.75 times ``ib``; 99 pF on ``vq``; the shunt loop damped: 8.5 fC at tt and ss_hot, 10.2 fC at ff_cold and 11.9 fC at ss_cold, with 30 to 67 kΩ from the source. A longer cascode (L = 2 µm) or source (L = 4 µm) gave only 64 to 126 kΩ in the operating point.
3. The cascode regulated by a common-gate booster referred to vdd, with part of the gate sink drawn from ``vq`` for the shunt margin at ss, −20 °C (kept): 4.73 fC at tt, 6.52 fC at ss_hot, 6.26 fC at ff_cold and 4.97 fC at ss_cold, with 154 to 443 kΩ from the source and 0.23 to 0.65 µA of source change per 100 mV, part of it from ``ib`` itself, which moves about 500 ppm per 100 mV. Six variants were tried on the way (a booster mirror of 1, 4 and 8, the source at L = 4 µm, cascodes of 480/1, 1600/1 and 1600/2, a four times wider sense device, and 198 pF on ``vq``), from 4.73 to 12.0 fC at tt; none did better than the kept form by more than 0.25 fC.

A run with one path at a time made ideal, at tt, put the largest share (about 7 fC) in the source's drain, which lags vdda by 4 to 6 mV at the 1 ns edge through the booster's finite speed, then the gate diode (1.5 to 2 fC) and ``ib``'s own change (0.3 to 1 fC), while the CSA pair's draw change cancelled about 4 fC before the pair's bias was cascoded.

Threshold spread
----------------

1. The discriminator and shaper as they stand: a sigma of 1.27 fC over 20 samples at tt. No change aimed at this row has been tried yet.
2. The discriminator's four input pairs from W/L = 20/1 to 40/2, its loads and boost devices doubled in both dimensions, and the shaper OTA's input pairs from 40/0.5 to 120/1.5: 0.795 fC. The standard deviation of the shaper's baseline fell from 10.0 to 6.7 mV and the discriminator's own part from 6.2 to 3.1 mV, but the peaking time went to 57.9 ns at ss_hot and 57.8 ns at ss_cold, past the 57.5 ns limit at the fastest trim code, because the OTA loop's crossover fell from 34 to 49 MHz to 19 to 23 MHz. The shaper part was not kept.
3. The discriminator resized alone: 1.32 fC, with the discriminator's part at 3.1 mV and the shaper's baseline at 11.6 mV. Sensitivity runs at tt, each device's threshold moved by 5 mV and the response scaled by its sigma, put the shaper's OTA input pairs (3.2 mV each in stage 1, 4.4 mV in stage 2) and loads (2.3 and 3.1 mV) first. Longer loads (10/4) brought the shaper's offset to 3.0 mV but cut the common-mode phase margin to 20 to 30°, and loads split into a fixed and a controlled part let the shaper latch dead at its operating point. Neither was kept.

The discriminator change is kept. It also removed the cause of sample 12's missing operating point (see the design notes).

Function, short trigger and event during reset
----------------------------------------------

1. The first whole-channel run: 3 events held at tt and ff_cold, the 2 fC peak held 1.15 mV high against 1 mV. The runs at ss_hot and ss_cold were void, because the CSA baselines were outside their window when the first event came.
2. Peak detector up-node pulls raised from about 0.3 to 0.4 µA: 4 events held at tt, with the 2 fC peak held 0.06 mV high.
3. The ``ifb`` line grounded while ``csa_rst`` is high, so that the Krummenacher tails start at full current (tried on a copy of the CSA pair): the ss_hot run is no longer void, but holds 1 event of 4. Not kept.
4. The fast phase of 60 cycles and the first event 0.5 µs after it (kept, see the start-up attempts): no run is void any more. In the whole run of the previous commit the chain held 4 events at tt, 3 at ff_cold and ss_hot and 2 at ss_cold. The 2 fC peak was held 1.5 mV low at ff_cold, 5.7 mV high at ss_hot and 11.7 mV low at ss_cold (3.7 mV for a 15.4 mV peak), while the 10 to 100 fC peaks were within 5%.
5. The peak detector's slew boost (kept, see the nonlinearity attempts) and, before it, its main drivers split into copies of their diode with larger hold capacitors: the second moved the 2 fC hold at tt by 5 mV and was not kept. The small-signal hold depends on the balance between the dead band's lag and the drivers' creep after the peak, which moves with the bias at the slow corners.

6. The detector's rectifier pmos sources (``xup_p_src`` and ``xdown_n_src``) 30% over, alone and then with the up-node pulls cut to about a quarter. On its own bench (``signoff sim signoff/channel.toml block_pdet --corner C --samples 0``) the detector as it stands holds the 20 mV pulse 0.03 mV low at tt, 4.41 mV high at ss_hot, 4.12 mV low at ss_cold and 1.74 mV low at ff_cold, close to the chain's errors for 2 fC. An operating point of a copy of the block with ammeters on its drivers, run in ngspice with signoff's header of each corner, shows why: while tracking, ``xcharge_p`` and ``xdischarge_n`` both conduct, by 144 nA at tt, 243 nA at ss_hot, 97 nA at ff_cold and 2.5 nA at ss_cold, and the held common-mode loop sinks their sum. The uncascoded pmos sources copy about 8% low, which lets the two pmos rectifiers overlap. In peak mode ``xcharge_p`` goes on charging ``hold_p`` with that current, and the held error follows it. With the sources 30% over, the rest current fell to 0.01 to 26 nA and the 20 mV errors to 7.81 mV low at tt, 6.09 at ss_hot, 3.97 at ss_cold and 8.20 at ff_cold, the dead band's lag alone. With the up pulls also cut (``xup_n_pull`` as four devices in series, ``xup_p_pull`` at l=8) they were 1.33 mV low at tt, 0.27 mV low at ss_hot, 0.88 mV high at ss_cold and 0.85 mV low at ff_cold, and the 100 mV pulse 4.85 mV high at ss_cold. The spread over the corners fell from 8.5 to 2.2 mV, but tt stays outside 1 mV and the rest point of the tracking loop is still set by whatever small current is left. Not kept, and the chain was not run.

7. The sources of attempt 6 with the pulls as they were, and a switched bleed of about 0.15 µA that draws ``hold_p`` down and ``hold_n`` up while ``pd_rst`` is high (two nfets of w=0.42 l=14.5 in series from ``ib``, one pfet of w=0.55 l=5.3 from ``pbias``, each behind a minimum switch on the hold side), so that the tracking loop rests on the up path at a known current. On the block bench the 20 mV pulse was held 7.07 mV high at tt, 7.42 at ss_hot, 6.56 at ss_cold and 7.41 at ff_cold, and the 100 mV pulse 7.2 to 9.2 mV high. The hold now moves the same way at every corner, but the up path overshoots by its rest current after the peak. In ngspice runs of copies of the block on the same deck, with signoff's header of each corner, a bleed of two thirds and of half that current left it 4.5 to 6.0 mV high, and up pulls twice as strong moved it by at most 0.4 mV while the tracking offset grew to 16 to 19 mV. Not kept, and the chain was not run.

8. Attempt 7 with the bleed's switches moved to the supply end of each stack, so that after the release the stacks' channels go on drawing charge from the hold nodes. On the block bench the 20 mV pulse was held 0.20 mV low at tt, 0.09 mV high at ss_hot, 0.41 mV high at ss_cold and 0.13 mV high at ff_cold, the 100 mV pulse within 2.2 mV and the 1 V pulse within 17 mV, but the hold drooped 2.9 to 3.3 mV over its 200 ns, because the overshoot is cancelled by a draw that ends with time and not by a set charge. ``signoff sim signoff/channel.toml chain --corner C --samples 0`` then held 3 events at tt (the 2 fC peak of 19.65 mV held at 16.98 mV, a gain of 9.80 mV/fC) and 2 at ss_cold (15.40 mV held at 11.65 mV, and after the 100 fC event the hold nodes did not come back within 10 mV). The held baseline before the four events moved between −21.7 and −8.6 mV at tt, since after each event the bleed drags the held difference back onto the up path more slowly than the events come. Not kept, because it loses the tt event. The runs at ss_hot and ff_cold, ``loop_pd`` and ``linearity`` were not made for it.

None of the three mends the small-signal hold, and the detector is as it was. Attempts 6 and 7 show that a hold within 1 mV at every corner needs two things at once: a rest point of the tracking loop that is set on purpose (not by the pmos rectifiers' overlap), and a peak-mode up path that stops at that same point without a current left to bleed off after the peak.

In the same whole run the event during reset was held right at tt, ss_hot and ff_cold and 8% low at ss_cold. The short trigger came there right after a pile-up event and was held at none of the four corners, with ``trig`` high for 170 to 192 ns instead of about 50 ns at three of them. The controller alone, in Icarus with the same sequence of ``trig`` pulses, arms and holds that event, so the cause lies in the analog path and has not been found. The deck now runs the short trigger from idle first, for its row, and again after the pile-up as a printed case (``after_pileup_held``).

Start-up
--------

1. The first runs ended 8 µs after the ramp with the CSA outputs still drifting, so the bench had no figure. The runs were lengthened to 30 µs after each ramp.
2. With the longer runs, at tt the 1 µs ramp leaves both CSA outputs at the 1.8 V rail and ``vq`` at 1.40 V. The CSA's filtered bias gates and the rail's filtered mirrors are still rising when ``csa_rst`` falls, ``vcn`` is stranded near 0 V behind its filter, the fold cascode stays off and the outputs go to the rail. With the 100 µs ramp the outputs come within 20 mV of their idle level and drift.
3. ``ifb`` grounded while ``csa_rst`` is high (tried on a copy): the 100 µs ramp settles to the right point in 19.2 µs at tt, the 1 µs ramp still latches, and ss_cold fails both ramps. A bypass of the rail's filter while ``vq`` is low, with the CSA bypasses also closed during ``fb_fast``, brought ``vq`` up by 1.7 µs but stranded ``vcn`` at 0.45 V. Neither was kept.
4. The cascode gate's filter on poly resistors, which conduct both ways: from the operating point the outputs no longer rail, but with a 1 µs ramp ``vq`` only rises about 2 µs after ``csa_rst`` has fallen, because the rail's filtered bias and cascoded gate sink come up late. ``ifb``, a 40 nA line with about 10 pF to vdd, is still 0.15 V from its level 12 µs after the ramp, so the Krummenacher tails carry almost nothing for tens of microseconds.
5. The fast phase from 20 to 60 cycles, in the controller and in this bench: from the operating point the outputs come within about 60 mV of their idle level at the end of the phase at tt and ss_hot, and ring with ``vq`` during it at about 1.7 MHz. The slow feedback then needs several microseconds more. Kept, since it brings the baselines into the operating window at the slow corners.

6. The repair of the dead bias legs and of the slow start (design notes, "Dead bias legs after a power-up from 0 V" and "Slow start of the CSA and rail biases"): the cascode diode's leg fed from ``pc_raw``, the CSA's bypasses closed through both start-up phases (lvt where they pass the high levels), ``ifb`` on 2 pF and joined to ``ifb_fast`` through both phases, a pull on ``pc_raw`` while ``csa_rst`` is high, and the rail's filters bypassed while ``csa_rst`` is high. The bench now also compares every self-biased loop's node at the end of each run with the operating point at full supply, and every one ends within 4 mV at the four corners. The settling time is 12.7 µs at tt, 16.0 µs at ss_hot, 13.7 µs at ff_cold and 24.4 µs at ss_cold, the worse of the two ramps, in single runs and again in the whole run of commit 7521d2c. ``ifb`` comes within 1 mV 9.5 to 16 µs after the supply crosses 1.71 V, the last bias line, and the CSA outputs settle with it or, at ss_cold after the 1 µs ramp, later.

The bench first released the CSAs 0.5 µs after the end of the ramp, which alone put a floor of about 5.6 µs under the 100 µs ramp's figure. The power-on reset of the bench now ends when vdda crosses 1.71 V, as the row counts from there.

Power-up
--------

The row counts the events of 2, 10, 50 and 100 fC caught, held, read and released after a power-up from all nodes at zero on the 1 µs and the 100 µs ramp, the controller's start-up sequence and a first event 0.31 µs after ``fb_fast`` falls (``powerup``).

1. The tree before the repair: 0 of 4 at tt on both ramps, with the CSA outputs flat and peaks of 0.01 mV.
2. With the repair of the start-up attempt 6, in the whole run of commit 7521d2c: 4 at tt, 3 at ff_cold, 2 to 3 at ss_hot and 1 to 2 at ss_cold over the two ramps. The misses are those of the function row from the operating point in the same run: the 2 fC peak is held 1.9 mV off at ff_cold, 5.4 mV at ss_hot and 2.7 mV at ss_cold, the 10 fC peak 9% low at ss_cold after both ramps, and the 100 fC event's hold nodes are not back within 10 mV in time at ss_hot after the 100 µs ramp and at ss_cold after the 1 µs ramp.
