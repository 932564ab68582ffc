held-peak nonlinearity over 2 to 100 fC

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

* held peak less its baseline for each charge
alterparam charge_start = 20n
set held_list = ( )
foreach charge 2 5 10 20 50 80 100
  alterparam charge_fc = $charge
  reset
  tran 0.5n 340n
  let held = v(hold_p) - v(hold_n)
  meas tran held_base find held at=18n
  meas tran held_peak find held at=320n
  let held_mv = (held_peak - held_base)*1e3
  set held_list = ( $held_list ($&held_mv) )
  echo held_mv_$charge = $&held_mv
end

* straight-line fit and the largest residual as a share of full scale
compose charges values 2 5 10 20 50 80 100
compose helds values $held_list
let slope = mean((charges - mean(charges))*(helds - mean(helds)))/mean((charges - mean(charges))^2)
let offset = mean(helds) - slope*mean(charges)
let full_scale = slope*100 + offset
let inl_pct = vecmax(abs(helds - slope*charges - offset))/full_scale*100
let gain_mv_fc = slope
print gain_mv_fc inl_pct
.endc
.end
