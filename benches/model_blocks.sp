block figures for the channel model

.option sparse
.param trim_code = 1
.param threshold_fc = 2
.param charge_fc = 10
.param charge_start = 20n

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
.include benches/include/static.sp
.include benches/include/charge.sp
.include benches/include/peak_controls.sp

* reference for the ac and noise analyses, no current
inoise strip 0 dc 0 ac 1

* the input device alone at the csa's levels, for its gate capacitance
.param copy_source = 1.3
.param copy_gate = 0.35
vcopy_source copy_source_node 0 {copy_source}
vcopy_gate copy_gate_node 0 dc {copy_gate} ac 1
vcopy_drain copy_drain_node 0 0.35
xcopy_input copy_drain_node copy_gate_node copy_source_node copy_source_node sky130_fd_pr__pfet_01v8 w=1000 l=0.3 nf=50 ad=145 as=145 pd=1029 ps=1029

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source) v(hold_p) v(hold_n) v(det_in) i(vcopy_gate)
.include benches/include/window.sp
let input_level = v(det_in)
set vq_level = "$&window_vq"
set input_level = "$&input_level"
.include benches/include/trim_search.sp

* 10 fC with the detector driven as the controller drives it
alterparam charge_start = 20n
alterparam charge_fc = 10
reset
tran 0.2n 360n
let diff = v(xchannel.outp) - v(xchannel.outn)
let held = v(hold_p) - v(hold_n)
meas tran base_10 find diff at=18n
meas tran peak_10 max diff from=20n to=170n
meas tran peak_time_10 max_at diff from=20n to=170n
meas tran sig_base_10 find v(xchannel.sig) at=18n
meas tran sig_peak_10 max v(xchannel.sig) from=20n to=170n
meas tran held_base_10 find held at=18n
meas tran held_early_10 find held at=160n
meas tran held_late_10 find held at=340n
let peak_mv_10 = (peak_10 - base_10)*1e3
let tpeak_ns_10 = (peak_time_10 - 26n)*1e9
let sig_mv_10 = (sig_peak_10 - sig_base_10)*1e3
let held_early_mv_10 = (held_early_10 - held_base_10)*1e3
let held_late_mv_10 = (held_late_10 - held_base_10)*1e3
print peak_mv_10 tpeak_ns_10 sig_mv_10 held_early_mv_10 held_late_mv_10

* 50 and 100 fC, for the detector's slope and curvature and the dip of vq
foreach charge 50 100
  alterparam charge_fc = $charge
  reset
  tran 0.5n 360n
  let diff = v(xchannel.outp) - v(xchannel.outn)
  let held = v(hold_p) - v(hold_n)
  meas tran base find diff at=18n
  meas tran peak max diff from=20n to=170n
  meas tran held_base find held at=18n
  meas tran held_late find held at=340n
  meas tran vq_base find v(xchannel.vq) at=18n
  meas tran vq_low min v(xchannel.vq) from=20n to=170n
  let peak_mv = (peak - base)*1e3
  let held_mv = (held_late - held_base)*1e3
  let vq_dip_mv = (vq_base - vq_low)*1e3
  echo peak_mv_$charge = $&peak_mv
  echo held_late_mv_$charge = $&held_mv
  echo vq_dip_mv_$charge = $&vq_dip_mv
end

* transfer from the strip current to the csa and shaper outputs
alterparam charge_fc = 0
reset
ac dec 20 1k 1g
write model_ac.raw v(xchannel.sig) v(xchannel.ref) v(xchannel.outp) v(xchannel.outn) v(det_in) v(xchannel.vq)

* noise of the csa pair and of the whole chain at 10 pF
noise v(xchannel.sig, xchannel.ref) inoise dec 20 1k 1g
setplot previous
write model_csa_noise.raw onoise_spectrum inoise_spectrum
noise v(xchannel.outp, xchannel.outn) inoise dec 20 1k 1g
setplot previous
write model_chain_noise.raw onoise_spectrum inoise_spectrum

* gate capacitance of the input device at this corner's levels
alterparam copy_source = $vq_level
alterparam copy_gate = $input_level
reset
ac lin 1 1meg 1meg
let input_device_pf = abs(imag(i(vcopy_gate)))/(2*pi*1e6)*1e12
print input_device_pf
.endc
.end
