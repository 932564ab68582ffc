start-up from all nodes at zero, fast and slow supply ramps

* csa_rst and fb_fast as the controller drives them after a power-on reset that ends when
* vdda crosses 1.71 V
.param trim_code = 1
.param threshold_fc = 2
.param ramp = 1u
.param reset_end = {ramp*1.71/vdd}

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
vdda_source vdda_board 0 pwl(0 0 {ramp} {vdd})
vddd_source vddd_board 0 pwl(0 0 {ramp} {vddd})
vcsa_rst csa_rst_board 0 pwl(0 0 {reset_end} {vddd*reset_end/ramp} {reset_end+0.5u} {vddd*min(1, (reset_end+0.5u)/ramp)} {reset_end+0.501u} 0)
vfast fb_fast_board 0 pwl(0 0 {reset_end+0.5u} 0 {reset_end+0.501u} {vddd*min(1, (reset_end+0.5u)/ramp)} {reset_end+2u} {vddd*min(1, (reset_end+2u)/ramp)} {reset_end+2.001u} 0)
vrst pd_rst_board 0 pwl(0 0 {ramp} {vddd})
vhold pd_hold_board 0 0

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(vdda) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.outp) v(xchannel.outn) v(xchannel.ib_csa) v(xchannel.ib_rail) v(xchannel.ib_sh) v(xchannel.ib_pd) v(xchannel.ib_disc)
foreach ramp 1u 100u
  alterparam ramp = $ramp
  reset
  if $ramp eq 1u
    tran 2n 31u uic
  else
    tran 10n 130u uic
  end
  let points = length(time)
  let end_time = time[points-1]
  let check_time = end_time - 1u
  meas tran supply_up when v(vdda)=1.709 rise=1

  * the last moment each node was outside its band around its final value
  let settled = 0
  foreach node xchannel.sig xchannel.ref xchannel.ib_csa xchannel.ib_rail xchannel.ib_sh xchannel.ib_pd xchannel.ib_disc
    let final = v($node)[points-1]
    meas tran earlier find v($node) at=$&check_time
    if abs(final - earlier) gt 0.25m
      echo Error: $node still drifts at the end of the run
    end
    let settled = max_of(settled, vecmax((abs(v($node) - final) gt 1m)*time))
  end

  * vq within 0.25 mV, since each millivolt left on it puts 10 fC into each csa
  let vq_final = v(xchannel.vq)[points-1]
  meas tran vq_earlier find v(xchannel.vq) at=$&check_time
  if abs(vq_final - vq_earlier) gt 0.06m
    echo Error: vq still drifts at the end of the run
  end
  let settled = max_of(settled, vecmax((abs(v(xchannel.vq) - vq_final) gt 0.25m)*time))

  let common_mode = (v(xchannel.outp) + v(xchannel.outn))/2
  let cm_final = common_mode[points-1]
  let settled = max_of(settled, vecmax((abs(common_mode - cm_final) gt 1m)*time))
  let settle_us = (settled - supply_up)*1e6

  * settled where the channel works, not at a rail or dead
  let sig_final = v(xchannel.sig)[points-1]
  let ref_final = v(xchannel.ref)[points-1]
  let bias_final = v(xchannel.ib_csa)[points-1]
  if (vq_final < 0.95) or (vq_final > 1.45)
    echo Error: vq ends outside 0.95 to 1.45 V
  end
  if (sig_final < 0.3) or (sig_final > 1.0) or (ref_final < 0.3) or (ref_final > 1.0)
    echo Error: a csa output ends outside 0.3 to 1.0 V
  end
  if (cm_final < 0.8) or (cm_final > 0.9)
    echo Error: shaper output common mode ends outside 0.80 to 0.90 V
  end
  if (bias_final < 0.3) or (bias_final > 1.2)
    echo Error: the csa bias diode ends outside 0.3 to 1.2 V
  end
  echo ramp = $ramp
  print settle_us
end
.endc
.end
