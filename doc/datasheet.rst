goplex-csa datasheet
====================

goplex-csa is one charge readout channel for a GEM beam monitor in SKY130 (sky130A, 1.8 V devices). Electrons collected on a readout strip reach ``det_in`` as a current pulse from the strip's 10 pF. The channel integrates them in a charge-sensitive amplifier (CSA), shapes the result with a CR-RC² filter of about 50 ns peaking time, holds its peak for readout and flags events above a threshold. A synchronous controller on the 40 MHz readout clock sequences the peak detector, and the chip's clock and logic keep running while the channel acquires.

The front end is pseudo-differential. A replica CSA, whose input sees an on-chip 10 pF MIM dummy returned to the detector ground, integrates only what the supplies, the ground and the substrate inject. The shaper is fully differential and takes the difference of the two CSA outputs, so disturbance common to both is rejected. Both CSA input devices take their source current from a quiet rail (``vq``).

Block diagram
-------------

::

    det_in --[Rs]--> main CSA ----sig--> +--------+ outp  +--------+ hold_p
     Cdet 10 pF        |                 | CR-RC2 |-----> |  peak  |------->
    det_ref -------> replica CSA --ref-> | shaper |-----> |detector|------->
    (trimmed dummy)    |                 +--------+ outn  +--------+ hold_n
                 rail (vq)                   |  trim1, trim0    ^ pd_hold, pd_rst
                                   vth, vcm > disc --trig--> readout_ctrl (clk, rst_n)
                 bias: beta multiplier, ib_*, ifb, ifb_fast

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - block
     - function
     - file
   * - ``bias``
     - cascoded beta multiplier on res_high_po with a start-up circuit, and the mirrored reference currents of every block (10 µA each), and the CSAs' feedback current in the nA range with its raised start-up value
     - ``blocks/bias.spice``
   * - ``rail``
     - quiet rail ``vq`` for both CSA input devices: a cascoded pfet current source from ``vdda`` and a slow shunt loop to ``vssa``; its bias filters are bypassed while ``csa_rst`` is high
     - ``blocks/rail.spice``
   * - ``csa_pair``
     - main and replica CSA (folded cascode, Krummenacher feedback, Cf = 225 fF, a reset phase in which the fast feedback holds each output at its reference), their cascoded bias and the dummy of 6 pF and five switched groups (0.25 to 4 pF); drawn
     - ``blocks/csa_pair.spice``, ``layout/csa_pair.py``
   * - ``shaper``
     - differential CR-RC² in two stages with a 2-bit trim of every time constant
     - ``blocks/shaper.spice``
   * - ``pdet``
     - differential peak detector with hold and track controls
     - ``blocks/pdet.spice``
   * - ``disc``
     - continuous-time discriminator on ``outp − outn`` against ``vth − vcm``, with hysteresis
     - ``blocks/disc.spice``
   * - ``readout_ctrl``
     - hold and readout controller, synthesisable SystemVerilog
     - ``rtl/readout_ctrl.sv``

Pins
----

The analog channel (``blocks/channel.spice``) has the pins below. Logic levels are those of the logic supply ``vddd``, which is 1.71 V to 1.89 V like ``vdda``.

.. list-table::
   :header-rows: 1
   :widths: 16 8 30 46

   * - pin
     - dir
     - level
     - function
   * - ``det_in``
     - in
     - CSA virtual ground
     - detector strip, through the strip's series resistance
   * - ``det_ref``
     - in
     - detector ground
     - return of the trimmed dummy; route it beside the strip's ground, not to ``vssa`` on chip
   * - ``vcm``
     - in
     - 0.85 V
     - common mode of the shaper, detector and discriminator; driven through 10 kΩ in every testbench
   * - ``vth``
     - in
     - ``vcm`` plus the threshold times the channel's gain at its trim code, measured with a test pulse (10.1 mV/fC at tt, 8.3 to 12.3 mV/fC over the corners, from the run named above the results table)
     - discriminator threshold, referred to ``vcm``; driven through 10 kΩ
   * - ``trim1``, ``trim0``
     - in
     - CMOS
     - peaking trim, code 2·trim1 + trim0 scales every shaper time constant by 1, 1.32, 1.72 or 2.04
   * - ``dtrim4`` to ``dtrim0``
     - in
     - CMOS on ``vdda``
     - dummy trim, code 16·dtrim4 + 8·dtrim3 + 4·dtrim2 + 2·dtrim1 + dtrim0 adds 0.25 pF a step to the dummy's fixed 6 pF (6 to 13.75 pF at the typical MIM corner); set once for the die and detector
   * - ``csa_rst``, ``fb_fast``
     - in
     - CMOS
     - CSA start-up phases: in both the bias filters are bypassed and the feedback tails carry ``ifb_fast``; in the first ``pc`` is also held low and the rail's filters bypassed
   * - ``pd_hold``, ``pd_rst``
     - in
     - CMOS
     - peak detector hold, and track (high while idle)
   * - ``trig``
     - out
     - CMOS on ``vdda``
     - discriminator output; drives one sky130_fd_sc_hd input
   * - ``hold_p``, ``hold_n``
     - out
     - about 0.85 V, apart by the held peak
     - held peak; the testbenches load each with 0.2 pF
   * - ``vdda``, ``vssa``
     - supply
     - 1.71 V to 1.89 V
     - analog supply; ``vssa`` joins the logic ground in the package

The controller has the ports below. Every digital signal between the controller and the channel passes a sky130_fd_sc_hd buffer on ``vddd``.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - port
     - dir
     - function
   * - ``clk``
     - in
     - 40 MHz readout clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``trig``
     - in
     - discriminator output, asynchronous
   * - ``pd_hold``, ``pd_rst``
     - out
     - to the peak detector
   * - ``valid``
     - out
     - one-cycle strobe while the peak is held
   * - ``pileup``
     - out
     - a second pulse came between the first trigger and the hold; high through that event's ``valid``
   * - ``busy``
     - out
     - high from the synchronized trigger until idle again
   * - ``csa_rst``, ``fb_fast``
     - out
     - to the CSA pair

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - condition
     - range
   * - ``vdda``, ``vddd``
     - 1.71 V to 1.89 V
   * - temperature
     - −20 °C to 85 °C
   * - detector capacitance
     - 10 pF, with 50 Ω series resistance
   * - charge per event
     - 2 fC to 100 fC in the linear range; 1 pC is recovered from (see limits of use)
   * - threshold
     - 1 fC and up
   * - readout clock
     - 40 MHz
   * - package
     - each pin 2 nH and 0.2 Ω; ``vssa`` and ``vssd`` join in the package and share one 1 nH, 0.1 Ω path to board ground

The trim code must be set for the corner. Every testbench that needs it searches the four codes for the peak nearest 50 ns and sets the code before it measures. A chip team that places the channel must do the same once after power-up, from a test pulse or from the spread of the data.

The dummy code must match the replica's dummy to the detector, because the difference of the two CSAs cancels a step of ``vq`` only as far as the two input capacitances agree. A product sets it once for each die and detector, from the detector's capacitance and the die's MIM capacitance (read from a capacitor monitor), or by stepping the supply and taking the code of the smallest response. Every testbench that holds the CSA pair measures an array of 40 unit MIMs of its own at the corner with one ac point and takes the code whose dummy is nearest 10 pF, counting what an open group still adds through its switch's drain and its plate's wiring (``benches/include/dummy_code.sp``). The codes found are 15 at tt, 10 at ss_hot and ss_cold and 20 at ff_cold.

Start-up
--------

1. The supply rises, and the beta multiplier starts from its start-up device.
2. ``rst_n`` is held low while the supply rises. The controller holds ``csa_rst`` and ``pd_rst`` high. While ``csa_rst`` is high the bias filters of both CSAs and of the rail are bypassed, each CSA's ``pc`` bias is held low so that its bias legs come up together, ``ifb`` is joined to ``ifb_fast`` and the feedback tails carry ``ifb_fast``.
3. After ``rst_n`` is released, ``csa_rst`` stays high for 20 clock cycles (0.5 µs), then ``fb_fast`` keeps the tails at ``ifb_fast``, the CSAs' filters bypassed and ``ifb`` joined for 60 cycles (1.5 µs), so that the outputs settle to idle.
4. The channel catches and holds events from the end of the sequence: the power-up testbench sends its first event 0.31 µs after ``fb_fast`` falls, 2.30 µs after the release of ``rst_n``. The bias lines, ``vq`` and both CSA outputs come within 1 mV of their final values (``vq`` within 0.25 mV) 12.7 µs after the supply crosses 1.71 V at tt and 11.5 to 24.4 µs over the corners and both ramps, ``ifb`` last among the bias lines (bench ``startup`` in the run named above the results table).

Readout sequence
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - phase
     - length
     - what happens
   * - idle
     - until ``trig``
     - ``pd_rst`` is high, so the peak detector tracks the baseline
   * - trigger
     - 1 to 3 ns
     - the raw ``trig`` releases ``pd_rst`` at once and is caught by a latch, so a trigger shorter than the synchronizer still starts an event
   * - synchronizer
     - 2 cycles
     - ``trig`` passes a two-flop synchronizer; only the second flop feeds the logic
   * - latency
     - 3 cycles (75 ns)
     - later than the 50 ns peak of the latest trigger
   * - hold
     - 8 cycles (200 ns)
     - ``pd_hold`` is high and ``valid`` strobes once in the middle; ``pileup`` is high with it if a second pulse came before the hold
   * - track back
     - at least 4 cycles
     - ``pd_rst`` is high and the hold nodes return to the baseline; the controller returns to idle only once the synchronized ``trig`` has been low for two cycles

One event takes about 15 cycles (375 ns). A pulse that arrives while the detector tracks back is lost, which ``busy`` shows.

Results
-------

The table below gives the worst figure of each row at each corner, from the run named in its first line. The corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 85 °C, resistors and capacitors high), ff_cold (1.89 V, −20 °C, resistors and capacitors low) and ss_cold (1.71 V, −20 °C, resistors and capacitors high). The last column says what was simulated. In every channel testbench the CSA pair is its extracted layout with capacitance, and the other blocks are schematics with estimated wire loads. The model's rows are figures of ``goplex/model.py`` with parameters from block simulations at the same corner. Rows that are not met are listed with their reasons in ``signoff/pending``, and the attempts on each are recorded in ``doc/attempts.rst``.

.. include:: results_table.rst

Curves
------

The curves were drawn by ``make plots`` and ``make spectra`` on 2026-12-23, from runs on the tree of commit 7521d2c, whose results are in the table above.

.. figure:: plot_pulses.png
   :width: 70%

   Shaper output ``outp − outn`` at tt for 2 fC to 100 fC. Made by ``make plots`` (bench ``pulses`` of ``benches/datasheet.toml``, plotted by ``goplex/plots.py``).

.. figure:: plot_linearity.png
   :width: 70%

   Held peak against charge at tt, and its residual from a straight line as a share of full scale. Same run as above.

.. figure:: plot_peaking.png
   :width: 70%

   Peaking time at each trim code and corner (bench ``trim_codes`` of ``benches/datasheet.toml``, ``make plots``). The band is the specification's 42.5 ns to 57.5 ns.

.. figure:: plot_enc.png
   :width: 70%

   ENC at each corner, from ``.noise`` of the transistors and from the model (bench ``model`` of ``signoff/channel.toml``, ``make plots``).

.. figure:: plot_supply_step.png
   :width: 70%

   Response to the specification's rising supply step at tt, referred to the input in fC, for the channel and for a single-ended chain in which the shaper takes the main CSA against an ideal fixed reference (benches ``supply_pair`` and ``supply_single`` of ``benches/datasheet.toml``, ``make plots``). The single-ended chain is a comparison testbench only.

.. figure:: model_spectra.png
   :width: 70%

   Held-peak spectrum of 10⁶ GEM events at each corner from the model alone, with the corner's gain error and ENC and a 2 fC threshold (``make spectra``, ``goplex/spectra.py``). The charge is a Polya avalanche distribution whose parameters are given in ``doc/model.rst``.

.. figure:: csa_pair_layout.png
   :width: 70%

   The drawn CSA pair, about 440 x 306 µm, rendered by ``layout/render.py``. ``doc/layout.rst`` describes it.

Limits of use
-------------

The channel is not signed off. The rows below are unmet in the run above, and each is listed in ``signoff/pending``.

- The quiet rail moves 0.52 to 0.66 mV for a 100 mV supply step (5.2 to 6.6 fC on each input), against the 0.2 mV (2 fC) of its own row. The channel's disturbance (0.19 to 0.28 fC) meets the specification through the trimmed dummy.
- The threshold spread is 1.09 fC (sigma over 20 mismatch samples at tt), so a threshold below about 4 fC needs a per-channel trim of ``vth``.
- At the slow corners the peak detector holds a 2 fC peak several mV off, so small events can fail the readout check there, and at tt the hold nodes are not back within 10 mV after a 100 fC event in time for the check (rows ``function``, ``short_trigger``, ``reset_event`` and ``powerup``).
- The shaper has no pole-zero cancellation, so after an event its output undershoots (about 5 mV, 600 ns after 12.5 fC at tt). An event near the threshold that comes in that time can be missed or held wrong, as a 2.5 fC event 700 ns after a pile-up is at a 2 fC threshold (review finding F13).
- After a power-up the bias lines and CSA outputs take 12.7 to 24.4 µs to settle within 1 mV, against 5 µs. The channel catches events from the end of the start-up sequence, with the peak detector's misses of the function row (row ``powerup``).
- The crossings of process against temperature and supply found two more misses (``doc/crossings.rst``): the peak detector at ff, 85 °C and 1.71 V, and the trim range with the passives low at ss.
