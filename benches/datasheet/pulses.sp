shaper output and held peak for 2 to 100 fC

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

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source) v(hold_p) v(hold_n)
.include benches/include/window.sp
.include benches/include/trim_search.sp

* one record a charge: time, outp - outn and hold_p - hold_n
alterparam charge_start = 20n
foreach charge 2 5 10 20 35 50 65 80 100
  alterparam charge_fc = $charge
  reset
  tran 0.5n 340n
  let diff = v(xchannel.outp) - v(xchannel.outn)
  let held = v(hold_p) - v(hold_n)
  meas tran held_base find held at=18n
  meas tran held_peak find held at=320n
  let held_mv = (held_peak - held_base)*1e3
  echo held_mv_$charge = $&held_mv
  wrdata pulse_$charge diff held
end
.endc
.end
