peaking time at each trim code

.param trim_code = 1
.param threshold_fc = 2
.param charge_fc = 10
.param charge_start = 20n

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
.include benches/include/static.sp
.include benches/include/charge.sp
vrst pd_rst_board 0 {vddd}
vhold pd_hold_board 0 0

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source)
.include benches/include/window.sp

* peaking time as the peaking bench measures it, from the middle of the 10 fC pulse
foreach code 0 1 2 3
  alterparam trim_code = $code
  reset
  tran 0.2n 170n
  let diff = v(xchannel.outp) - v(xchannel.outn)
  meas tran peak_time max_at diff from=20n to=170n
  let tpeak_ns = (peak_time - 26n)*1e9
  echo tpeak_ns_code$code = $&tpeak_ns
end
.endc
.end
