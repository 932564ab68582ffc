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

Every figure in this section comes from ``signoff sim signoff/channel.toml model --corner C --samples 0 --out build/wip/model/final_C`` for C in tt, ss_hot, ff_cold and ss_cold. The blocks other than the CSA pair are schematics, and the CSA pair is its extracted netlist.

.. list-table:: Agreement of the model with the transistors
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ENC, model (e)
     - 1196.7
     - 1887.2
     - 1420.6
     - 1435.9
   * - ENC, transistors (e)
     - 1178.1
     - 1789.0
     - 1476.3
     - 1473.6
   * - ``enc_agree_pct`` (%)
     - 1.57
     - 5.49
     - 3.78
     - 2.56
   * - held-peak gain, model (mV/fC)
     - 9.944
     - 8.637
     - 11.641
     - 8.437
   * - shaper peak per fC at 10 fC, transistors (mV/fC)
     - 9.818
     - 8.504
     - 11.636
     - 8.346
   * - peaking time, model (ns)
     - 48.44
     - 52.66
     - 47.21
     - 52.26
   * - peaking time, transistors (ns)
     - 48.95
     - 52.96
     - 47.87
     - 52.59

.. list-table:: ENC contributions, model (e)
   :header-rows: 1

   * - term
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - series
     - 987.6
     - 336.5
     - 92.7
     - 433.8
   * - 1/f
     - 389.3
     - 1720.9
     - 1344.9
     - 1249.9
   * - parallel
     - 211.0
     - 186.3
     - 248.6
     - 156.0
   * - shaper
     - 510.4
     - 672.5
     - 372.6
     - 535.7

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
     - 9.999
     - 11.24
     - 8.824
     - 11.24
   * - ``amplifier_pf``
     - 1.775
     - 1.747
     - 1.815
     - 1.816
   * - ``feedback_ff``
     - 243.7
     - 252.8
     - 230.7
     - 251.0
   * - ``open_loop_gain``
     - 2470
     - 1851
     - 2488
     - 3137
   * - ``vq_dip_mv_fc``
     - 0.0549
     - 0.0517
     - 0.0518
     - 0.0418
   * - ``series_white_nv``
     - 2.128
     - 0.713
     - 0.208
     - 0.911
   * - ``flicker_v2``
     - 4.09e-12
     - 7.30e-11
     - 5.24e-11
     - 3.82e-11
   * - ``parallel_fa``
     - 210.2
     - 182.1
     - 241.1
     - 153.5
   * - ``shaper_white_nv``
     - 73.67
     - 90.13
     - 60.00
     - 73.74
   * - ``shaper_gain``
     - 13.69
     - 9.431
     - 20.79
     - 9.999
   * - ``differentiator_ns``
     - 13.93
     - 20.09
     - 10.41
     - 17.83
   * - ``integrator_ns``
     - 22.71
     - 20.10
     - 26.72
     - 20.77
   * - ``amplifier_ns``
     - 4.673
     - 5.823
     - 3.914
     - 5.922
   * - ``feedback_us``
     - 1.462
     - 2.014
     - 0.988
     - 2.278
   * - ``pdet_slope``
     - 0.9828
     - 0.9827
     - 0.9821
     - 0.9853
   * - ``pdet_curvature_per_mv``
     - 1.24e-05
     - 1.37e-05
     - 5.86e-06
     - 2.93e-06
   * - ``pdet_offset_mv``
     - −1.41
     - 2.03
     - −4.17
     - −1.61
   * - ``pdet_droop_mv_us``
     - 0.595
     - 1.461
     - 0.256
     - 0.011

Long records
------------

Both records use only the parameter files of the four runs above.

GEM spectrum
   The charge of an event is the sum of a Poisson number of primary electrons, each multiplied by a Polya avalanche with θ = 1, so the sum is a Gamma distribution of shape n (1 + θ). The source figures are from "Front-end electronics for GEM detectors" (Ciciriello, doctoral thesis, in Italian): 93 primary pairs per cm in Ar-CO₂ 70/30 (section 1.2.1, equation 1.3), a 3 mm drift gap of the triple-GEM geometry 3/1/2/1 mm (section 1.3.7), a triple-GEM gain of 5000 (section 2.1), and b = 1/(1 + θ) of about 0.5 for the Polya distribution (section 1.2.4, equations 1.12 and 1.13). The mean charge is 22.4 fC. The record has 10⁶ events with seed 20260 and was made by ``python3 -m goplex.spectra spectra tt=build/wip/model/final_tt ss_hot=build/wip/model/final_ss_hot ff_cold=build/wip/model/final_ff_cold ss_cold=build/wip/model/final_ss_cold --plot doc/model_spectra.png``.

.. list-table:: Held-peak spectrum of 10⁶ GEM events, model
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - gain error against 10 mV/fC (%)
     - −0.56
     - −13.63
     - +16.41
     - −15.64
   * - threshold (fC)
     - 2.001
     - 2.303
     - 1.699
     - 2.342
   * - mean held peak (mV)
     - 218.8
     - 193.4
     - 254.7
     - 186.6
   * - most frequent held peak, 5 mV bins (mV)
     - 212.5
     - 187.5
     - 252.5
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

The worst ENC is 1887.2 e at ss_hot and the largest gain error is +16.41% at ff_cold. With 27.9 primary electrons on average the relative spread of the charge is 23%, so no event of the 10⁶ falls under the 2 fC threshold or above 100 fC, and the threshold cut is not exercised by this source.

.. figure:: model_spectra.png

   Held-peak spectra of 10⁶ GEM events at the four corners, from the model.

Held peak from 1 to 120 fC
   The held peak is taken in 0.5 fC steps by ``python3 -m goplex.spectra linearity tt=build/wip/model/final_tt ss_hot=build/wip/model/final_ss_hot ff_cold=build/wip/model/final_ff_cold ss_cold=build/wip/model/final_ss_cold``. The nonlinearity is the largest residual from a straight-line fit as a share of the fitted full scale.

.. list-table:: Held peak over 1 to 120 fC, model
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - gain, 1 to 120 fC (mV/fC)
     - 9.973
     - 8.661
     - 11.660
     - 8.441
   * - nonlinearity, 1 to 120 fC (%FS)
     - 0.245
     - 0.234
     - 0.137
     - 0.050
   * - nonlinearity, 1 to 100 fC (%FS)
     - 0.204
     - 0.195
     - 0.114
     - 0.041
   * - held peak at 1 fC (mV)
     - 8.41
     - 10.57
     - 7.39
     - 6.80
   * - held peak at 120 fC (mV)
     - 1195.2
     - 1041.3
     - 1394.9
     - 1011.3

Limits of the model
-------------------

The model's only nonlinear term is the peak detector's curvature, fitted to three charges up to 100 fC. Above 100 fC it is extrapolated, and the model has no limit on the shaper's output swing, so the held peaks above 100 fC (1.39 V at 120 fC and ff_cold) are not to be trusted. The transistor nonlinearity row stays with the ``linearity`` bench.

At the corners where the dummy differs from the 10 pF detector (ss_hot, ff_cold and ss_cold), the rail's current noise reaches the pair's output through the mismatch, with the shape of ``vq``'s response, which peaks near 1 MHz. The three-term fit takes it up mostly in the 1/f coefficient, so the split of the ENC into series and 1/f at those corners does not describe the input devices, although the total agrees with the transistors. A rail term on the measured ``vq`` spectrum is not in the model yet.

The shaper fit leaves the product of G and τd better defined than either, so the shaper gain moves between corners by more than the shaper does. The threshold is the board setting, and the discriminator's own offset and spread are not modelled.
