Channel model
=============

The channel model (``goplex/model.py``) gives the held peak for any charge, the ENC and the held-peak spectrum of any charge distribution from a small set of parameters. The parameters are fitted at each corner by the command bench ``model`` (``goplex/model_bench.py``), which simulates the blocks of the channel through signoff's header and netlist and writes them to ``model_parameters.json`` in its run folder. Every figure on this page comes from the model unless it is marked as a transistor figure.

Equations
---------

Charge gain of the CSA pair
   The differential output per coulomb is 1 / (Cf + (Cdet + Camp) / A0), where A0 is the CSA's open-loop gain at low frequency and Camp is the input device's gate capacitance plus Cf. The main CSA draws the signal charge and its output load's charge from ``vq``, so ``vq`` dips by r × Q and both CSAs receive the resulting common mode on their input capacitors. The difference is exact only with a matched dummy, and the gain is multiplied by 1 + r (Cdet − Cdummy).

Shaper
   The transfer from the CSA output to ``outp − outn`` is G · s τd / ((1 + s τd)(1 + s τi)² (1 + s τa)²) · s τf / (1 + s τf). The CR-RC² part has the differentiator τd, the double integrator τi and the gain G. The double pole τa stands for the bandwidth of the CSA and of the shaper's amplifiers, and τf is the discharge of Cf by the Krummenacher feedback. The peak and the peaking time are taken from the step response, which the model integrates exactly section by section.

Peak detector
   The held difference at the end of the hold is offset + k · V + c · V², where V is the shaper's peak. The droop over the hold is reported and is contained in k and the offset, because both are fitted to the held value at the read time.

Noise
   The densities at the CSA input are a white series density en and a 1/f coefficient Af for each CSA, and a white parallel density ip. The shaper's own white noise esh is referred to its input. Each CSA's series noise acts on its own input capacitance (Cdet + Camp for the main CSA, Cdummy + Camp for the replica), and the shaper's noise acts on 1 / (CSA gain). The ENC is the quadrature sum of

   .. code-block:: text

      ENC_series²   = en² (Cmain² + Creplica²) ∫ |h|² df / P²
      ENC_flicker²  = Af (Cmain² + Creplica²) ∫ |h|² / f df / P²
      ENC_parallel² = ip² ∫ |h|² / ω² df / P²
      ENC_shaper²   = esh² / gain² ∫ |h|² df / P²

   where h is the normalized transfer above and P is the peak of its step response. For CR-RC² with equal time constants τ and no other pole, the series term reduces to the closed form ENC² = e⁴ en² C² / (128 τ), which the tests check.

Spectrum
   Each event's charge is smeared by a Gaussian of the model's ENC. Events whose shaper peak stays below the threshold (20 mV at the shaper output, the board setting for 2 fC at the nominal 10 mV/fC) are dropped, and the held peak of the others is histogrammed in 5 mV bins.

Parameter fit
-------------

The bench runs one deck (``benches/model_blocks.sp``) on the whole channel with its package, detector and control buffers, so the CSA pair sees the ``rail`` block and never an ideal source on ``vq``. The deck checks the operating window, searches the trim code as every other bench does, and then runs the analyses below. The bench stops with an error when the window check fails, when ngspice stops, or when any figure or vector is missing.

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - ``trim_code``
     - the trim search of ``benches/include/trim_search.sp``
   * - ``dummy_pf``
     - ten times one dummy unit on its own ``.ac`` probe at 1 MHz
   * - ``amplifier_pf``
     - gate capacitance of a copy of the input device at the corner's ``vq`` and input levels, plus the effective Cf
   * - ``open_loop_gain``
     - ``sig`` over the input's gate-to-``vq`` voltage at 1 kHz
   * - ``feedback_ff``
     - the transimpedance of ``sig − ref`` at 1 MHz, with the loop-gain and dummy terms taken out
   * - ``feedback_us``
     - the transimpedance at 1 kHz over the one at 1 MHz
   * - ``vq_dip_mv_fc``
     - the dip of ``vq`` for 100 fC, per fC
   * - ``series_white_nv``, ``flicker_v2``, ``parallel_fa``
     - weighted least squares of i² = a + b f + c f² on the input-referred ``.noise`` of ``sig − ref``, 10 kHz to 30 MHz
   * - ``shaper_white_nv``
     - median, 100 kHz to 100 MHz, of the chain's output noise over the shaper's transfer, less the CSA pair's noise
   * - ``shaper_gain``, ``differentiator_ns``, ``integrator_ns``, ``amplifier_ns``
     - grid fit of the transfer from the strip current to ``outp − outn``, 100 kHz to 100 MHz, with τf held
   * - ``pdet_slope``, ``pdet_curvature_per_mv``, ``pdet_offset_mv``, ``pdet_droop_mv_us``
     - held peak against the shaper's peak at 10, 50 and 100 fC, with the detector driven as the controller drives it

The transistor ENC of the same run is the ``.noise`` of ``outp − outn`` integrated by ``goplex.enc`` over the 10 fC peak per electron, as the ``enc`` bench does. The bench prints the model's ``enc_e``, ``gain_mv_fc`` and ``tpeak_ns``, the transistor figures with a ``transistor_`` prefix, and ``enc_agree_pct``, which signoff judges as ``model.enc_agree_pct`` against the specification's 10%. One corner takes about 70 s of one CPU.

Results
-------

Every figure in this section comes from ``signoff sim signoff/channel.toml model --corner C --samples 0 --out build/model/C`` for C in tt, ss_hot, ff_cold and ss_cold, the model runs of ``make plots`` on the tree of commit 7521d2c. The blocks other than the CSA pair are schematics, and the CSA pair is its extracted netlist.

.. list-table:: Agreement of the model with the transistors
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ENC, model (e)
     - 1224.0
     - 1426.6
     - 1016.1
     - 1175.9
   * - ENC, transistors (e)
     - 1203.7
     - 1366.8
     - 1012.6
     - 1133.7
   * - ``enc_agree_pct`` (%)
     - 1.69
     - 4.38
     - 0.35
     - 3.72
   * - held-peak gain, model (mV/fC)
     - 10.218
     - 8.408
     - 12.357
     - 8.494
   * - shaper peak per fC at 10 fC, transistors (mV/fC)
     - 10.067
     - 8.324
     - 12.322
     - 8.426
   * - peaking time, model (ns)
     - 47.18
     - 51.70
     - 46.05
     - 50.40
   * - peaking time, transistors (ns)
     - 47.75
     - 51.94
     - 46.48
     - 50.62

.. list-table:: ENC contributions, model (e)
   :header-rows: 1

   * - term
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - series
     - 1026.3
     - 1171.8
     - 861.6
     - 956.4
   * - 1/f
     - 358.9
     - 363.2
     - 302.2
     - 346.0
   * - parallel
     - 212.2
     - 208.4
     - 234.5
     - 167.1
   * - shaper
     - 520.6
     - 697.6
     - 379.2
     - 565.9

.. list-table:: Fitted parameters
   :header-rows: 1

   * - parameter
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``trim_code``
     - 1
     - 0
     - 3
     - 0
   * - ``dummy_pf``
     - 10.06
     - 10.05
     - 9.945
     - 10.04
   * - ``amplifier_pf``
     - 1.781
     - 1.76
     - 1.821
     - 1.834
   * - ``feedback_ff``
     - 246.1
     - 276.3
     - 220.5
     - 275.4
   * - ``open_loop_gain``
     - 3250
     - 1502
     - 4016
     - 4665
   * - ``vq_dip_mv_fc``
     - 0.03258
     - 0.04206
     - 0.03671
     - 0.04261
   * - ``series_white_nv``
     - 2.175
     - 2.586
     - 1.821
     - 2.069
   * - ``flicker_v2``
     - 3.47e−12
     - 3.60e−12
     - 2.41e−12
     - 3.24e−12
   * - ``parallel_fa``
     - 214.5
     - 206.1
     - 231.3
     - 168.3
   * - ``shaper_white_nv``
     - 73.65
     - 90.13
     - 59.96
     - 73.72
   * - ``shaper_gain``
     - 17.08
     - 7.606
     - 20.43
     - 12.07
   * - ``differentiator_ns``
     - 11.24
     - 24.45
     - 10.89
     - 14.72
   * - ``integrator_ns``
     - 22.96
     - 17.15
     - 25.4
     - 20.71
   * - ``amplifier_ns``
     - 5.073
     - 6.068
     - 3.767
     - 6.169
   * - ``feedback_us``
     - 1.438
     - 1.999
     - 0.9816
     - 2.27
   * - ``pdet_slope``
     - 0.9801
     - 0.9816
     - 0.9822
     - 0.9836
   * - ``pdet_curvature_per_mv``
     - 1.57e−05
     - 1.54e−05
     - 4.97e−06
     - 4.83e−06
   * - ``pdet_offset_mv``
     - −1.13
     - 2.10
     - −4.09
     - −1.70
   * - ``pdet_droop_mv_us``
     - 0.6314
     - 1.517
     - 0.4122
     - 0.07472

Long records
------------

Both records use only the parameter files of the four runs above.

GEM spectrum
   The charge of an event is the sum of a Poisson number of primary electrons, each multiplied by a Polya avalanche with θ = 1, so the sum is a Gamma distribution of shape n (1 + θ). The source figures are from "Front-end electronics for GEM detectors" (Ciciriello, doctoral thesis, in Italian): 93 primary pairs per cm in Ar-CO₂ 70/30 (section 1.2.1, equation 1.3), a 3 mm drift gap of the triple-GEM geometry 3/1/2/1 mm (section 1.3.7), a triple-GEM gain of 5000 (section 2.1), and b = 1/(1 + θ) of about 0.5 for the Polya distribution (section 1.2.4, equations 1.12 and 1.13). The mean charge is 22.4 fC. The record has 10⁶ events with seed 20260 and was made by ``make spectra`` (``python3 -m goplex.spectra spectra tt=build/model/tt ss_hot=build/model/ss_hot ff_cold=build/model/ff_cold ss_cold=build/model/ss_cold --plot doc/model_spectra.png``) from the model runs of ``make plots`` on the tree of commit 7521d2c.

.. list-table:: Held-peak spectrum of 10⁶ GEM events, model
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - gain error against 10 mV/fC (%)
     - +2.18
     - −15.92
     - +23.57
     - −15.06
   * - threshold (fC)
     - 1.949
     - 2.365
     - 1.600
     - 2.326
   * - mean held peak (mV)
     - 224.6
     - 188.2
     - 270.9
     - 187.6
   * - most frequent held peak, 5 mV bins (mV)
     - 217.5
     - 182.5
     - 267.5
     - 182.5
   * - events under the threshold
     - 0
     - 0
     - 0
     - 0
   * - events above 100 fC
     - 0
     - 0
     - 0
     - 0

The worst ENC is 1426.6 e at ss_hot and the largest gain error is +23.57% at ff_cold. With 27.9 primary electrons on average the relative spread of the charge is 23%, so no event of the 10⁶ falls under the 2 fC threshold or above 100 fC, and the threshold cut is not exercised by this source.

.. figure:: model_spectra.png

   Held-peak spectra of 10⁶ GEM events at the four corners, from the model.

Held peak from 1 to 120 fC
   The held peak is taken in 0.5 fC steps by ``make linearity-long`` (``python3 -m goplex.spectra linearity tt=build/model/tt ss_hot=build/model/ss_hot ff_cold=build/model/ff_cold ss_cold=build/model/ss_cold``), from the model runs of ``make plots`` on the tree of commit 7521d2c. The nonlinearity is the largest residual from a straight-line fit as a share of the fitted full scale.

.. list-table:: Held peak over 1 to 120 fC, model
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - gain, 1 to 120 fC (mV/fC)
     - 10.256
     - 8.433
     - 12.375
     - 8.502
   * - nonlinearity, 1 to 120 fC (%FS)
     - 0.318
     - 0.256
     - 0.123
     - 0.083
   * - nonlinearity, 1 to 100 fC (%FS)
     - 0.264
     - 0.213
     - 0.103
     - 0.069
   * - held peak at 1 fC (mV)
     - 8.93
     - 10.40
     - 8.19
     - 6.76
   * - held peak at 120 fC (mV)
     - 1229.4
     - 1014.0
     - 1480.8
     - 1018.5

Limits of the model
-------------------

The model's only nonlinear term is the peak detector's curvature, fitted to three charges up to 100 fC. Above 100 fC it is extrapolated, and the model has no limit on the shaper's output swing, so the held peaks above 100 fC (1.48 V at 120 fC and ff_cold) are not to be trusted. The transistor nonlinearity row stays with the ``linearity`` bench.

Where the dummy differs from the detector, the rail's current noise reaches the pair's output through the mismatch, with the shape of ``vq``'s response, which peaks near 1 MHz. The three-term fit takes it up mostly in the 1/f coefficient, so the split of the ENC into series and 1/f there does not describe the input devices, although the total agrees with the transistors. A rail term on the measured ``vq`` spectrum is not in the model yet.

The shaper fit leaves the product of G and τd better defined than either, so the shaper gain moves between corners by more than the shaper does. The threshold is the board setting, and the discriminator's own offset and spread are not modelled.
