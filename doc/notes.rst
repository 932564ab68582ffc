Design notes
============

Failures met while the first transistor cut was built, each with its cause and the fix now in the blocks or benches. Figures quoted here come from ``signoff sim signoff/channel.toml BENCH --corner tt`` on the tree of the day, or from the block benches under ``benches/block_*.sp`` run the same way.

Simulation set-up
-----------------

Transient operating point
   The init line ``optran 0 0 0 100n 10u 0`` turned off Newton iteration, gmin stepping and source stepping and left only ngspice's 10 µs transient, so every operating point was a transient state. A released CSA came back parked at a rail (``sig`` at 1.80 V) while a plain Newton solution found the right idle point. The line is now ``optran 1 1 1 0 10u 0``: the zero step deselects the transient operating point, and a deck with every other method also turned off stops with "The operating point could not be simulated successfully".

Noise analysis without an input
   ``.noise`` needs its input source to carry an ac value. Once the charge source lost its ``ac 1`` (it had put 1 A of ac current into the supply-step bench's ``.ac``), the ENC deck stopped. The ENC deck now has its own zero-current reference source for ``.noise``.

Controller after a reset
   d_cosim cannot restart Icarus once ngspice reloads the circuit, so a trim search inside the chain deck left the controller with no inputs or outputs ("mismatched XSPICE/co-simulator input counts: 3/0"). ``goplex/chain.py`` runs the channel's own search as a deck first and passes the chosen code to the chain deck.

Double clock edges
   The cosimulation bridge had separate low and high thresholds, so the slow edge of the clock buffer passed through an unknown state and each rising edge reached the RTL as two. Every count of the controller ran at twice the rate (``csa_rst`` for 13.5 cycles instead of 20, ``pd_hold`` for 4 instead of 8). The bridge now has one threshold at half the logic supply.

Threshold sweep
   A ``.dc`` sweep of ``vth`` through the discriminator's latch needed gmin stepping at every point and ran for minutes at tt. The threshold bench finds the trip point from a 2 µs ramp of the board threshold instead.

Vector lists
   ``compose`` sums a list of negative numbers into one value, and vectors made before a ``reset`` are gone afterwards. Lists of results carried across runs are kept as ``set`` variables with each value in parentheses.

CSA pair and rail
-----------------

Mirror noise
   The first CSA fed its 530 µA fold sink from a 1:53 mirror of a 10 µA diode, so the diode's and the bias line's current noise reached the fold 53 times larger. ENC was 8525 e at tt. Each gate that feeds the signal branch (fold sink, cascodes, output load) now sits behind a high-resistance filter with a MOS capacitor, bypassed while ``csa_rst`` is high so that start-up stays fast. ENC at tt fell to about 1200 e.

Rail bias noise
   With the CSA filtered, the rail's mirrors of ``ib`` dominated at the slow corners, multiplied 113 times into the source current. Each mirror of ``ib`` in the rail now takes a filtered copy (0.25 MΩ and 3 pF). The corner stays at about 150 kHz because the rail has no start-up pin to bypass a slower filter.

Fold sink in triode
   The fold node sat at 0.16 V, which cost gain and made the sink noisier than the input device. The sink is now longer at about 0.25 V of overdrive and the fold sits near 0.29 V.

Shared bias lines
   The fold sinks load their bias line with about 1 pF of gate-drain capacitance, so one shared line carried the main CSA's signal into the replica (``ref`` moved ±30 mV with an ideal ``vq``). Each CSA now has its own diode behind two mirror outputs.

Rail start-up and headroom
   The rail's cascode bias was first taken from the gate node that it was meant to start, so the rail stayed dead. It now comes from the ``ib``-fed cascode diode. With about 0.35 V across the source at 1.71 V, low-threshold devices and a 1:13 mirror were needed to deliver the current.

Krummenacher tail at 1.71 V
   A regular pfet pair at nA currents left no headroom for the tail at the low supply. The pair is now pfet_01v8_lvt at L = 4 µm.

Rail cascode bias on vdd
   The rail's nfet cascode gates came from a short pfet driven by the vdd-referred ``cascode_p``, so a supply step moved the gate sink's drain and, through the gate diode, ten times that in the source current. The gates now sit one resistor drop above the ``ib`` mirror diode, and the sink that shares the filtered mirror gate is cascoded, because its drain follows vdd.

Rail at ss and −20 °C
   With the real bias at 1.71 V, ss and −20 °C, the rail's source gave about 106 times ``ib`` and the two CSAs drew about 103 times, so the shunt turned off and the inputs fell to 0.17 V. The source ratio is now 127, which costs about 110 µA at tt.

Bias supply sensitivity
   The beta multiplier's wide nmos units had their drains on a node that followed vdd, so its outputs rose 1.1 to 1.6% per 100 mV and the rail turned that into about 15 µA on ``vq``. Every core and output mirror is now cascoded, with each cascode gate one resistor drop from its mirror's gate. A standard pfet needs about 1.3 V at 10 µA, which leaves no room for a cascode at 1.71 V, so the pmos mirrors are pfet_01v8_lvt. A pmos cascode gate taken from a separate diode sat near vdd in the dead state and blocked the start-up kick, so it is a resistor drop from ``core_left``.

``vq`` resonance
   The replica output moved 125 to 153 mV for 100 fC. A loop-gain run of the pair's current into the rail's impedance shows a resonance near 1 MHz between the pair's capacitive loading of ``vq`` and the shunt loop's rising output impedance, not a positive loop. It is still present and is listed in ``signoff/pending`` through the rows it affects.

Stranded cascode gate
   The fold cascode's gate filter was two triode pfets with their gates at vss. They conduct only while the diode side is well above threshold, so a gate left low when ``csa_rst`` fell stayed near 0 V, the cascode stayed off and the output went to the 1.8 V rail. The filter is now two res_high_po resistors, which conduct both ways. The cascode gate needs no megohms, since its noise reaches the output only through the fold node.

Dead bias legs after a power-up from 0 V
   Every channel bench started from the DC operating point, where the solver lands on the live state. From all nodes at zero the CSA's ``pb`` leg, whose cascode ``xleg_pb_cascode`` takes its gate from ``vcn_raw``, and the cascode diode's leg ``xleg_vcn``, a mirror of ``pb_raw``, held each other at zero current: ``vcn_raw`` stayed at 0.05 V, ``pb_raw`` within 0.08 V of vdd and ``vref`` near 0.1 V, so the fold cascode and the output load carried nothing and the ``powerup`` bench caught none of its four events at tt on either ramp. ``xleg_vcn`` now mirrors ``pc_raw``, a leg that ``ib`` alone sets, so no leg of the CSA's bias can rest at zero current.

Slow start of the CSA and rail biases
   With the legs alive, a 1 µs ramp at ss, −20 °C still left the CSA outputs drifting 30 µs later and the fold sink's gate 41 mV below its operating point. There were four causes. The nfet bypass switches that pass 0.83 V (``ib``) and 1.04 V (``vcn``) had their threshold raised by body effect and stayed off at ss, −20 °C and 1.71 V. They opened when ``csa_rst`` fell, so the fold's swing in the fast phase kicked the sink gate through its 1 pF of gate-drain capacitance into a 5 MΩ filter that barely conducts there. ``ifb``, 40 nA on 10 pF to vdd, started with no V_SG and brought the tails up only after tens of microseconds. And ``pc``, 3 pF charged by its 5 µA leg, held ``vcn`` back until the end of the fast phase. The bypasses are now closed through both start-up phases (``start``, which is rst or fast), the two that pass the high levels are lvt, ``ifb`` carries 2 pF and is joined to ``ifb_fast`` through both phases, a pull holds ``pc_raw`` low while ``csa_rst`` is high, and the rail's two filters are bypassed while ``csa_rst`` is high (rail input ``rst``). From all nodes at zero every self-biased loop and bias leg of the channel now ends within 4 mV of its operating point at the four corners, and the outputs settle 12.7 to 24.4 µs after the supply crosses 1.71 V (``startup``, single runs), ``ifb`` last. The pull on ``pc_raw`` raises ``vcn`` and the fold node while ``csa_rst`` is high, so the pair draws 9.3 to 25.7 µA more from ``vq`` in reset than in operation (``rail``, whole run of commit 7521d2c), against under 1 µA before and the 10 µA of the plan; ``vq`` still comes within 0.25 mV 2.0 to 6.6 µs after the supply crosses 1.71 V, where it took up to 9.1 µs without the pull (``startup`` at tt and ss_cold).

The chip-side clock buffer in a long run
   A ``powerup`` run of 5.9 µs at tt took 7.5 to 10 minutes, and runs of its first 2 µs without the clock, with it but without the controller's bridge, and with a damped supply or ground path showed that the sky130_fd_sc_hd clkbuf_4 switching at 40 MHz set the step, about 300 time points a cycle. Without it the same run took 78 s, and its four held peaks were within 0.2 mV of the run with it. The power-up bench feeds the board clock through 50 Ω straight to the controller's bridge; ``chain`` and ``aggressor`` keep the buffer.

Fast phase at the input level
   While ``csa_rst`` is high each output sits at its input level, about 0.32 V, where the fold cascode is in triode and the CSA has a gain of a few. When ``fb_fast`` starts, most of the Krummenacher current therefore charges the 10 pF input instead of Cf, and the outputs first creep up at 0.4 V/µs and then overshoot and ring with ``vq``, whose level follows the charge that the outputs draw. With 20 fast cycles the outputs were left at 0.49 V at tt and 1.05 V at ss_hot. The fast phase now lasts 60 cycles (1.5 µs), which leaves them within about 60 mV of their idle level at tt and ss_hot at its end, and the benches with the controller place their first event 0.5 µs after it. The slow feedback then needs several more microseconds to come within 1 mV, which is why the start-up row is still missed.

Supply step
-----------

Input level and headroom
   With the inputs at 0.3 V the rail's source had only 0.3 V at tt, and its four quarters ran in triode (V_SD 0.131 V against V_DSsat 0.150 V), so it gave about 10 kΩ instead of the 0.5 MΩ that the disturbance needs. The rail's reference now taps 3 of its 13 divider units, which puts the inputs at 0.207 V and ``vq`` at 1.148 V at tt (``rail`` bench). Every operating window of the benches moved with it (``vq`` 0.95 to 1.45 V, inputs 0.12 to 0.3 V).

Reset switch across Cf
   At out = in = 0.2 V the load's current pulled the fold node below the fold sink's V_DSsat, so each CSA drew tens of µA less from ``vq`` in reset than in operation (66 to 150 µA for the pair over the corners, ``rail`` bench on the rail's first cut). The switch across Cf is gone. A first replacement held each output at ``vref`` and each input at the level of a small copy of the input stage on ``vq``, but at ss, −20 °C the copy's V_SG sat 8 mV below the input's, and the pair's draw stepped 109 µA at the end of reset. Now no switch touches the input or the output. While ``csa_rst`` is high the fast Krummenacher tail stays on, so the loop itself holds the output at ``vref`` and the input where the fold balances, and the fast tail has a short half-sink of its own, so that its idle level agrees with the slow one within 2.7 mV. The pair's draw then changes by 0.65 to 0.97 µA between reset and operation at the four corners, with the fold 102 to 176 mV above V_DSsat (``block_csa_pair``). The bias bypass switches are at minimum width, because the charge that a 1 µm switch left on the sink gate stepped the pair's draw by 0.54 µA.

CSA bias on vdda
   The CSA bias's turn-around mirrors had their drains one V_SG below vdda, so each fold sink moved 7.6 µA and each input current 6.6 µA per 100 mV (``rail`` bench). The ``ib`` input, the turn-around and the feeds are now cascoded, each cascode gate one resistor drop above its diode, and the turn-around pfets are pfet_01v8_lvt, because a standard pfet's 1.29 V of V_SG starved the nfet cascode below it (28 µA per 100 mV with standard pfets). With the load's bias leg cascoded as well, each input current moves 0.33 to 0.43 µA per 100 mV over the corners, of which 0.22 to 0.27 µA is the bias block's own reference moving 460 to 580 ppm per 100 mV.

Core bench without the rail
   ``core_step`` fed ``vq`` from a behavioural source referred to ground and the bias lines from ideal sources, so it never saw the path that fails the channel and read 0.03 to 0.38 fC. It now holds the schematic ``rail`` and ``bias`` on the stepped supply. On the first run, before any other change, it read 0.42 fC at tt with ``vq`` moving 5.3 mV.

Controller decks and d_cosim
   The dummy code include ends with ``alterparam`` and ``reset``, which d_cosim cannot survive, so the controller deck does not include it. ``goplex/chain.py`` reads the code from the deck's own trim search and writes it into the deck's ``dummy_code`` parameter, as it does for the peaking code.

One controller deck
   The three controller decks each simulated the 2.6 µs before their first event, 7.8 µs of the 17.5 µs that they simulated at each corner. They are one deck now. Its first use put the reset test's 10 fC event 390 ns after the chain's 100 fC event, which gave that event two holds and a failed return, so the reset test has a 100 fC event of its own. At tt the deck held every row and took 953 s of CPU time for 10.35 µs of simulated time, under a loaded machine.

Shaper
------

Order of the shaper
   A resistor in series with each input capacitor made the first cut CR-RC³, whose peak is 0.224 of the step instead of 0.271, so the channel's gain was 7.4 mV/fC. The resistor was removed and both time constants rescaled, which raised the gain to about 10.4 mV/fC at code 1. The second stage's gain was then lowered so that the faster CSA of the revised pair lands near 10 mV/fC.

Common-mode lock-up
   An earlier draft latched with both outputs at vdd, because the outputs pulled the summing nodes high through the feedback resistors and cut off the input pair. A 2 µA bleed on each first-stage node, which the common-mode loop cannot turn off, now pulls the circuit out of either latched state.

Common-mode loop margin
   The common-mode loop had 13° to 33° of phase margin. Its pair is now degenerated by 60 kΩ between two split tails, which moved its crossover from about 35 MHz to about 14 MHz.

Trim centre
   The CSA adds several nanoseconds of rise time, so the channel at tt chose code 0. All time constants were scaled down so that tt chooses code 1.

Peak detector and discriminator
-------------------------------

Discriminator at ss_cold
   Plain pfet loads dropped the first stage to 0.55 V at ss_cold and the second stage's tail to nearly zero, so the first cut never fired there. The loads are now pfet_01v8_lvt.

Track offset and jump
   A saturated common-mode loop and unequal pair gm in the first peak detector left a 27 mV offset while tracking and a 40 mV jump when ``pd_rst`` fell. The drive is now by rectifier nodes with no standing current and the two pairs have equal gm.

Oscillation while tracking
   Large mirror gates put poles below the tracking loop's crossover and it rang at ±70 mV. The mirrors were made smaller.

Operating point of a mismatch sample
   One mismatch sample had no operating point (Newton, gmin and source stepping all failed). The discriminator's hysteresis came from a fixed mirror of ``ib`` switched by ``trig``, and at 0.35 to 0.75 V of supply, where source stepping passes, the starved pairs let that current latch the comparator, which left two stable states. The hysteresis is now a switched copy of the load current, which scales with it, and all 20 samples converge.

Slew-limited held peak at ss and −20 °C
   With 7.4 µA of bias at ss and −20 °C the hold drivers reached only 11 to 15 µA into about 1.4 pF per side, so a 100 fC peak was held 74 mV low and the held-peak nonlinearity was 2.1 %FS. The pmos driver and its diode also fell in different model bins, which pulled the held common mode down on large peaks. A second rectifier pair with a 3 µA pull now drives two extra copies of each charging driver, built from copies of the diode, and conducts only once the error current passes 3 µA, so tracking and small peaks see the main path alone. Larger main drivers or smaller hold capacitors were tried first and cost up to 13° of the detector's phase margin. The 2 fC hold in the chain sits between the dead band's lag and the drivers' creep after the peak, so every change to the detector was checked on the chain at tt.

Held common mode
   The dead band of the down driver sat on the wrong side and uncascoded copies had 10 to 20% drain-voltage errors, so the held common mode ran away by up to 590 mV. The dead band was moved and cascodes were added where headroom allows.

Droop and late charging
   A floating node behind a source-side switch kept charging from the hold (1.8 mV of droop), and slow rectifier diodes kept charging the holds after the peak. The bleed was removed and each rectifier node has a 0.3 µA pull.

Drawn core
----------

Gate columns
   Gate contacts can't move along a finger, so two device rows that share a routing channel put their gate drops in the same column. Each device is shifted right until its gate column is free, and block outputs take free columns the same way.

Latch-up spacing
   Magic's rules LU.2 and LU.3 flagged diffusion more than 15 µm from a tap. Every row has full-height taps at most 13 µm apart, and tap rails run along the input row.

MIM spacing
   MIM capacitors sat too close to routing tracks (1.34 µm needed in Magic's rules, 1.2 µm in KLayout's). Each MIM keeps a 1.5 µm margin.

Narrow wells
   The well of the 0.42 µm filter pfets was 0.82 µm tall, under the 0.84 µm minimum. Wells are at least 1 µm tall.

Bias block over the dummy plate
   The bias block overlapped the dummy array's bottom plate and shorted ``det_ref`` to vdd. DRC was clean and LVS found it. The bias block now sits outside the array.

Dummy finger ties
   A dummy finger's gate tie sat on the replica gate strap and shorted the replica input to ``vq``. Each dummy's gate is tied on the side away from the strap.

Metal 4 over the MIM plates
   Full metal 4 plates over the MIM units added 502 fF from the replica input to ``det_ref`` in Magic's extraction. One 0.6 µm metal 4 strip per column of active units brings it to 63 fF.

Reference pulse in the core bench
   In ``core_step`` a reference pulse placed before the supply step left a slowly decaying tail (0.6 fC per 500 ns) in the measuring window, which read 0.51 fC at tt. The pulse now comes after the window, and the figure is the stepped run less an identical run without the step, because the common mode still drifts a little after reset at the ss corners.


Controller and model
--------------------

Catch latch after power-on
   With ``rst_n`` low from time zero, the catch latch and the two pile-up flops never saw an edge on their clears, so ``pd_rst`` was unknown after reset until the first ``trig``. d_cosim gives ``rst_n`` an edge at time zero, so the channel benches never showed it, and the reset test of the controller's testbench found it. Each clear now holds a state term that is redundant in logic and falls at the first clock edge in reset.

Event after a pile-up
   A 2.5 fC event 700 ns after a pile-up of 2.5 and 10 fC rides on a 5 mV undershoot of ``outp − outn`` (``next_base_mv`` of the controller deck at tt, then ``events_pileup``), so it reaches only the 2 fC threshold. In one run ``trig`` stayed over it for 170 ns, in a run of the same deck with a shorter transient it did not fire at all, and the pile-up row, which read ``pileup`` from that event's ``valid``, had no value. The row now reads it from a clean 10 fC event after it, and the marginal event is printed. The undershoot needs a pole-zero cancellation in the shaper, which is not built.

Plain CR-RC² in the model
   A model with the CR-RC² transfer alone missed the channel's peak per fC by about 20%. The model's shaper carries a double pole for the bandwidth of the CSA and of the shaper's amplifiers, and the Krummenacher discharge of Cf, both fitted to the whole chain from the strip current.
