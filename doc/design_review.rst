Design review
=============

The plan of the channel was reviewed before design work, and the review was repeated when the first blocks had been simulated. Each finding below names the failing case, its severity, the fix that the blocks carry (or the reason for none) and the bench that covers it. Findings R1 to R25 come from the reviews of the plan, the cases that follow them were met while the first transistor cut was built. Whether a bench meets its limit is recorded in the README's results and in ``signoff/pending``, not here.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - blocker
     - With the input devices' sources on vdda, each CSA input followed vdda, so a 100 mV step put 1 pC into each CSA and the dummy's 13.6% error left about 136 fC.
     - Both input devices take their source current from the quiet rail ``vq`` (block ``rail``).
     - ``supply_step`` prints the rejection of vdda at 20 MHz at ``vq`` and at each CSA input, and each input's excursion; the windows of every bench check ``vq`` and both CSA baselines.
   * - R2
     - blocker
     - A single PMOS feedback device became source driven for a rising output and lost up to 17% of a 25 fC step.
     - PMOS Krummenacher feedback whose tail is ``ifb``.
     - ``benches/block_csa_pair.sp`` prints ``sig`` and ``sig − ref`` against Q/Cf at 100 fC; ``linearity`` at every corner.
   * - R3
     - major
     - Trim steps of 12% could not cover the +31% and −26% RC spread of the res and cap corners with the resistor's temperature coefficient.
     - Four codes, two segments on every resistor, typical on code 1.
     - ``peaking`` prints the chosen code and both margins at every corner.
   * - R4
     - major
     - A maximum detector on ``outp`` and a minimum detector on ``outn`` rectify common mode.
     - A differential peak detector compares ``inp − inn`` with ``hold_p − hold_n``.
     - ``supply_step`` and ``aggressor`` print the armed ``hold_p − hold_n`` in fC.
   * - R5
     - major
     - A periodic idle reset could end after the peak of a late trigger.
     - The detector tracks while idle and the raw ``trig`` releases it.
     - ``chain`` places its 2 fC event late in a clock cycle.
   * - R6
     - major
     - An event during the detector's reset kept ``trig`` high across re-arm and left its peak on the hold nodes.
     - The controller returns to idle only after two synchronized low cycles of ``trig``.
     - ``chain``: 100 fC, then 10 fC while the detector tracks back, then 10 fC, which must be held right (row ``reset_event``); then 1 pC, after which ``trig`` must end, the controller be idle and both hold nodes be back within 10 mV after 1.5 µs.
   * - R7
     - major
     - A dead channel passes ``false_trigger`` with no firing, and a failed operating point silently became a transient one.
     - A 10 fC reference event must fire in the aggressor run; every transient bench checks its operating window; the transient operating point is deselected.
     - ``aggressor`` voids itself when the reference does not fire; ``benches/include/window.sp`` in every bench; ``startup`` covers both CSA baselines and the shaper's output common mode.
   * - R8
     - major
     - 15 fC of ground-bounce charge per CSA became 2 fC through the dummy's error.
     - At most 3.3 fC per CSA, and an aggressor of about 2.3 mA in bursts.
     - ``aggressor`` prints its largest excursion in fC and the aggressor's current.
   * - R9
     - major
     - Trim searches and long transients added up to about 300 CPU minutes.
     - Searches on 150 ns transients, the threshold from one ramp, CPU time recorded per bench.
     - The README records each bench's CPU time from the whole sign-off run.
   * - R10
     - minor
     - The ENC budget claimed the 1100 e stretch.
     - The budget states the expected worst corner.
     - ``enc`` at every corner.
   * - R11
     - major
     - A 2.5 fC event at a 2 fC threshold is above threshold for less time than the synchronizer needs, so the detector went back to tracking.
     - A catch latch set by the raw ``trig`` keeps ``pd_rst`` low until the controller leaves idle.
     - ``chain``: 2.5 fC at a 2 fC threshold through the whole channel and the controller (row ``short_trigger``).
   * - R12
     - blocker
     - Each CSA input needs about 4 pC at power-up, which ``ifb`` delivers in hundreds of microseconds.
     - Matched reset switches across both feedback capacitors, closed by ``csa_rst``.
     - ``startup``, from all nodes at zero, with both ramps.
   * - R13
     - major
     - ``events_held`` against a line through two of the events passed a missing 2 fC peak.
     - Each held peak is compared with the shaper's own peak of the same event.
     - ``chain``.
   * - R14
     - blocker
     - pfet_01v8 needs a V_SG of 0.85 to 1.06 V, so inputs at 0.55 V with ``vq`` at 1.0 V were impossible.
     - ``vq`` one replica V_SG above a fraction of a near zero-temperature-coefficient reference, so the inputs idle at 0.30 to 0.33 V at every corner.
     - ``supply_step`` prints the rejection at ``vq``; the windows check ``vq``.
   * - R15
     - major
     - The first discriminator instanced the kit's MOSFETs with ``m`` lines and its quoted delay came from no committed run.
     - Kit devices as ``x`` instances; every block has a bench of its own.
     - ``benches/block_*.sp``.
   * - R16
     - major
     - The first synchronizer flop fed the state logic.
     - Only the second flop of each synchronizer feeds logic.
     - The RTL; the controller's cocotb bench is not built yet.
   * - R17, R24
     - major
     - The catch latch hid a second pulse, so ``pileup`` never came with the ``valid`` of the event it corrupted.
     - The latch clears when the controller leaves idle, and two flops clocked by ``trig`` itself catch a second raw edge before the hold.
     - ``chain``: 2.5 fC at a 2 fC threshold and 10 fC 90 ns later, before the hold; ``pileup`` must be high at that event's ``valid`` and low at the next event's (row ``pileup``).
   * - R18
     - minor
     - The gm/ID tables had no g_ds, C_gg or noise, and no delay table existed.
     - ``make tables`` sweeps all of them at tt, ss_cold and ss_hot.
     - ``tests/test_tables.py``.
   * - R19
     - major
     - The ENC extraction took the peak per electron as a typed number.
     - ``enc`` takes it from a transient of the same netlist, corner and code.
     - ``enc``; ``tests/test_enc.py`` shows that halving the peak doubles ENC.
   * - R20
     - blocker
     - With the reset switches alone the outputs leave reset far from the feedback's reference and slew at 40 mV/µs.
     - Two start-up phases, ``csa_rst`` then ``fb_fast`` with ``ifb_fast``.
     - ``startup``.
   * - R21
     - blocker
     - The rail's gate diode passed the mirror ratio times its gate capacitance times the step into ``vq``.
     - A local gate diode at a tenth of the source current, fed by a cascoded sink.
     - ``supply_step``; ``rail`` prints the charge that the step puts on each input through ``vq``, the dc change of the source current and ``vq``'s level.
   * - R22
     - major
     - A 5 mV floor let a release at the synchronized edge pass.
     - A floor of 1 mV beside the 5%.
     - ``chain``.
   * - R23
     - minor
     - The main input device draws the signal charge from ``vq``.
     - Clamped fold in the main CSA.
     - ``chain`` prints the dip of ``vq`` and the replica's excursion for 1 pC at every corner (row ``overload``).
   * - R25
     - minor
     - The rail's current noise is common to both CSAs and appears through the dummy's error.
     - ``enc`` includes ``rail`` and ``bias``.
     - ``enc``.

Findings of the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - F1
     - blocker
     - The init line ``optran 0 0 0 100n 10u 0`` skips Newton iteration, gmin stepping and source stepping and always takes the operating point from a 10 µs transient, which is the opposite of what was meant. Every operating point of the earlier configuration came from that transient.
     - ``optran 1 1 1 0 10u 0``, whose zero step deselects the transient operating point. A deck whose operating point cannot converge without it now stops with "The operating point could not be simulated successfully".
     - Every bench, through ``[spice] init`` in ``signoff/channel.toml``.
   * - F2
     - major
     - The main input device draws each output's load charge and the detector's charge from ``vq``, so ``vq`` dips and the replica output moved 125 to 153 mV for 100 fC. The pair loads ``vq`` like a capacitance of 140 to 190 pF, which resonates near 1 MHz with the shunt loop's rising output impedance.
     - Open. The rail's output impedance in the 1 to 10 MHz band is the parameter; the disturbance rows stay in ``signoff/pending``.
     - ``benches/block_csa_pair.sp`` prints the replica's excursion and the dip of ``vq``.
   * - F3
     - major
     - d_cosim cannot restart the controller's simulation after ``reset``, so a trim search inside the chain deck left the controller without inputs or outputs.
     - The chain bench runs its own search as a separate deck first (``goplex/chain.py``) and passes the code to the chain deck.
     - ``chain``; ``tests/test_chain.py``.
   * - F4
     - major
     - The first shaper put a resistor in series with each input capacitor and so was CR-RC³, which peaks at 0.224 of the step instead of 0.271.
     - The series resistor was removed; both remaining time constants were rescaled for 50 ns at code 1.
     - ``peaking``, ``enc`` (peak per fC).
   * - F5
     - major
     - The peak detector's up drivers turned off slowly after the peak, so a 2 fC peak in the channel was held 1.15 mV high against the 1 mV allowed.
     - The pulls on the up nodes were raised from about 0.3 to 0.4 µA.
     - ``chain`` (2 fC event).
   * - F6
     - blocker
     - After the controller's two start-up phases the CSA outputs are still far from their idle level (0.49 V at tt, 1.02 V at ss_hot, 0.34 V at ss_cold, against about 0.64 V), and from all nodes at zero with a 1 µs ramp they settle at the rail.
     - Partly fixed by F7 and F8. From the operating point the outputs are inside their operating window 0.5 µs after the fast phase; the 5 µs start-up limit is still missed and listed in ``signoff/pending``.
     - ``startup``; the operating window of ``chain``.
   * - F7
     - blocker
     - The fold cascode's gate filter was made of triode pfets that conduct only while the diode side is well above threshold, so a gate left low at the end of ``csa_rst`` stayed low and the output went to the 1.8 V rail.
     - The filter is two res_high_po resistors, which conduct both ways.
     - ``startup`` (the 1 µs ramp no longer ends at the rail); ``benches/block_csa_pair.sp``.
   * - F8
     - major
     - While ``csa_rst`` is high the outputs sit at the input level (about 0.32 V), where the fold cascode is in triode and the CSA has a gain of a few, so the 20-cycle fast phase mostly charged the 10 pF input and left the outputs 0.15 to 0.4 V from idle, ringing with ``vq``.
     - The fast phase lasts 60 cycles (``FAST`` = 60, 1.5 µs), and the benches with the controller place their first event 0.5 µs after it. The 5 µs start-up limit is still missed.
     - ``chain``; ``startup``.
   * - F9
     - major
     - One mismatch sample had no operating point. The discriminator's hysteresis current came from a fixed mirror and was switched by ``trig``, so at the low supplies of source stepping it latched the comparator and left two stable states.
     - The hysteresis is a switched copy of the load current, which scales with it.
     - ``threshold`` and ``supply_step`` over 20 mismatch samples.
   * - F10
     - major
     - At ss and −20 °C with 1.71 V the rail's source, with 0.3 V across it, gave barely more than the two CSAs draw, so the shunt turned off and the inputs fell to 0.17 V.
     - The source mirror ratio is 127 instead of 113. It costs about 110 µA at tt, and the channel draws 3.95 mW there against the 4 mW limit.
     - ``rail`` (its window check on the inputs), ``power``.
   * - F11
     - major
     - The rail's nfet cascode gates came from a short pfet driven by the vdd-referred ``cascode_p``, so a supply step moved the gate sink's drain and, ten times larger, the source current.
     - The nfet cascode gates are taken from ``ib`` one resistor drop above the mirror diode, and the sink that shares the mirror gate is cascoded.
     - ``rail``, ``supply_step``.
   * - F12
     - major
     - The bias block's outputs rise 1.1 to 1.6% per 100 mV of vdda, which the rail's 1:127 mirror turns into about 15 µA on ``vq`` against the 0.2 µA that the plan allows.
     - Open; listed in ``signoff/pending`` under the disturbance and rail rows.
     - ``rail`` (``source_change_ua``, ``bias_change_ppm``).
   * - F13
     - major
     - A 2.5 fC event at a 2 fC threshold that comes 700 ns after a pile-up event kept ``trig`` high for 170 to 192 ns and was not held, at three corners of the whole run, although the controller alone arms and holds it.
     - Open. The cause was found in a run of the controller deck at tt with its waveforms written out: 600 ns after the 2.5 fC and 10 fC pile-up, ``outp − outn`` still sits about 5 mV below its idle level, because the CSA's slow feedback discharge is not cancelled by a pole-zero network in the shaper. A 2.5 fC event (24.8 mV) then reaches only about 19.8 mV, right at the 2 fC threshold, so ``trig`` either stays over it for 170 ns or does not fire at all. A pole-zero cancellation in the shaper's first stage is the fix that it needs. The deck prints whether ``trig`` fired and the baseline for this case, and the pile-up row reads ``pileup`` from a clean 10 fC event after it.
     - ``chain`` (``after_pileup_held``, ``next_fired``, ``next_trig_ns``, ``next_base_mv``).
   * - F14
     - major
     - At the slow corners the peak detector holds a 2 fC peak several millivolts off (5.7 mV high at ss_hot, 11.7 mV low at ss_cold), because its small-signal dead band and the drivers' creep after the peak no longer cancel.
     - Open; listed in ``signoff/pending`` under the function, short-trigger and event-during-reset rows.
     - ``chain``.

   * - F15
     - major
     - With ``rst_n`` low from time zero, as after power-on, the catch latch and the two pile-up flops never saw an edge on their clears, so ``pd_rst`` was unknown after reset until the first ``trig`` and ``pileup`` after the first event. d_cosim gives ``rst_n`` an edge at time zero, so the channel benches never showed it.
     - Each clear carries a state term that is redundant in logic but falls at the first clock edge in reset. Yosys proves the old and new RTL equivalent.
     - ``logic`` (``test_power_on`` in ``tb/test_power_on.py``).
   * - F16
     - minor
     - A pulse sampled by the synchronizer at the clock edge just before the return to idle is still in the synchronizer at idle, so it starts an event one cycle later instead of being lost while the detector tracks back.
     - None. Only the second synchronizer flop feeds the logic (R16); ``busy`` covers the pulses that are lost. The reference model predicts the same event.
     - ``logic`` (``test_pulse_during_hold_and_track``).
   * - F17
     - minor
     - ``vq`` dips 4.2 to 5.5 mV for 100 fC, against the 1.4 to 3.3 mV that the plan assumed, so the common-mode charge on both CSAs is larger than planned.
     - The model carries the gain error that it causes, which is linear in charge.
     - ``model`` (parameter ``vq_dip_mv_fc``).
   * - F18
     - minor
     - At the cap corners the dummy is 8.8 or 11.2 pF against the fixed 10 pF detector, so the rail's noise reaches the pair's output through ``vq`` and the model's three-term fit books it mostly as 1/f noise. The total ENC agrees with ``.noise``, but the split between the noise terms at those corners says nothing about the input devices.
     - Open. A rail term fitted from a ``.noise`` of ``vq`` is not built.
     - ``model`` (``enc_agree_pct`` and the per-term ENC lines).
   * - F19
     - minor
     - One controller deck of 8.8 µs, run after every row of the limits, set the end of the CI run at about 29 minutes, with four cores idle for its last ten.
     - The deck was split in two, each with its own start-up, and the core's sign-off runs beside the channel's. The two decks and ``chain`` were later joined into one deck after one start-up (R40).
     - CI run times in the README.

Findings of the third review
----------------------------

These findings came from a reading of the landed channel with runs of the supply step on each group of blocks, an operating point of the rail and a clean-clone CI run. Whether a row is met is recorded in the README's results and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R26
     - major
     - ``core_step`` fed ``vq`` from a behavioural source and the bias lines from ideal sources, so no vdda step reached ``vq``, and ``core_disturbance`` read 0.03 to 0.38 fC while the channel read 0.35 to 5.3 fC.
     - ``core_step`` holds the schematic ``rail`` and ``bias`` on the stepped supply and starts from the released operating point.
     - ``core_disturbance`` at every corner.
   * - R27
     - blocker
     - The rail's source ran in triode (V_SD 0.131 V against V_DSsat 0.150 V at tt) with about 9.8 kΩ of output resistance, 11.8 µA per 100 mV.
     - Inputs at about 0.2 V; the source and its cascode in saturation at every corner, the cascode regulated; the gate diode's mirror ratio cut.
     - ``rail`` prints every current into ``vq`` with its change per 100 mV at every corner; ``rail_step_charge``.
   * - R28
     - major
     - The CSA bias's turn-around mirrors were not cascoded and moved each input current by 6.6 µA per 100 mV.
     - The turn-around and its feeds are cascoded, each cascode gate one resistor drop from its mirror's gate.
     - ``rail`` (each CSA's input current and its change per 100 mV).
   * - R29
     - minor
     - ``aggressor`` set its 2 fC threshold from the nominal 10 mV/fC.
     - The threshold comes from the gain that the deck's own trim search measures, and is printed in mV and in fC.
     - ``false_trigger`` at every corner (``threshold_mv``, ``threshold_fc``).
   * - R30
     - blocker
     - With ``vq``, the package ground and the ``det_ref`` return ideal, 0.6 mV of ``vq`` and the fixed dummy's 12% error at ff and −20 °C still left 0.47 fC.
     - The dummy is 6 pF and five switched groups (0.25 to 4 pF), set by ``dtrim0`` to ``dtrim4``; every bench that holds the pair takes its code from a 10 pF MIM array of its own.
     - ``supply_step`` at the chosen code and at the codes on either side; ``disturbance`` and ``disturbance_mismatch``.
   * - R31
     - major
     - The shaper's output offset (about 10 mV sigma) set a threshold spread of 1.25 fC.
     - Open. A baseline holder around the shaper is not built yet.
     - ``threshold_spread``; listed in ``signoff/pending``.
   * - R32
     - major
     - The peak detector's tracking loop rested where its rectifiers' overlap put it, and its up path kept charging after the peak.
     - Open. The two-phase detector is not built yet.
     - ``function``, ``short_trigger``, ``reset_event``; listed in ``signoff/pending``.
   * - R33
     - major
     - Start-up had no figure at any corner, because the bias filters, the rail and ``ifb`` settle long after ``csa_rst`` falls.
     - Open. Bypasses of every bias filter, a start-up mode of the rail and a driven ``ifb`` are not built yet.
     - ``startup``; listed in ``signoff/pending``.
   * - R34
     - major
     - The model's noise terms came from a free fit that no device supports.
     - Open. Physical noise parameters are not built yet.
     - ``model_agreement``.
   * - R35
     - major
     - ENC at ss_hot was 1786 e, and no bench named its largest contributors.
     - The trimmed dummy removes the rail's share. A table of the largest contributors is not built yet.
     - ``enc`` at every corner.
   * - R36
     - blocker
     - With the inputs at 0.2 V, a reset switch across Cf let the fold sink leave saturation, so each CSA drew 20 to 55 µA less from ``vq`` in reset.
     - No switch touches the CSA's input or output. While ``csa_rst`` is high the fast Krummenacher tail stays on, so each CSA's own loop holds its output at the feedback's reference and its input where the fold balances, and the fold sink stays saturated. A first form with switches to a copy of the input stage's idle level missed by 8 mV at ss, −20 °C.
     - ``block_csa_pair`` and ``rail`` print the pair's draw on ``vq`` in reset and in operation.
   * - R37
     - major
     - A 0.25 mV window on ``vq`` at the end of reset leaves 2.5 fC in each CSA, more than the slow feedback can remove within the start-up limit.
     - Open, with the start-up of R33.
     - ``startup``; listed in ``signoff/pending``.
   * - R38
     - major
     - The ENC forecast at ss_hot left out at least 616 e, most of it the fold sink's.
     - Open. The fold sink's noise is not reduced yet.
     - ``enc`` at every corner.
   * - R39
     - major
     - The dummy trim's switches are in series with their groups and add series noise, and open groups leave tens of fF to vss.
     - Each switch is sized for R_on × C_group of about 0.1 ns at tt, and the code rule counts each open group's switch drain and plate wiring.
     - ``enc`` at every corner with the chosen code; ``supply_step`` at the codes on either side.
   * - R40
     - major
     - The three controller decks took 113 of the run's CPU minutes, each with its own 2.6 µs start-up.
     - One whole-channel deck (``chain``) holds every controller row after one start-up, its first event 0.28 µs after ``fb_fast`` falls and its events 525 ns apart; the codes on either side are run at the four corners only.
     - CPU time of each bench in the README.
   * - R41
     - minor
     - The plan claimed 1.5% of trimmed error for any detector from 7 to 11.9 pF and put the signal's dip of ``vq`` below the model's fit.
     - The plan states one step of error over that range and the model's dip.
     - ``supply_step`` at the codes on either side; the model's ``vq_dip_mv_fc``.
   * - R42
     - major
     - ngspice's per-device noise totals put the fold sinks and the input devices first at tt and the rail's devices first at ss_hot, against the model's split.
     - The trim first. The fold sink and the table of contributors are not built yet.
     - ``enc`` at every corner.
   * - R43
     - blocker
     - From zero the CSA's two bias legs held each other at zero current; no event was caught after power-up.
     - The cascode diode's leg mirrors ``pc``, set by ``ib`` alone; start-up phases drive every slow bias node.
     - ``powerup``, ``startup``, every corner.
