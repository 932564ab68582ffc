start-up from all nodes at zero, fast and slow supply ramps

* csa_rst and fb_fast as the controller drives them after a power-on reset that ends when
* vdda crosses 1.71 V
.param trim_code = 1
.param threshold_fc = 2
.param ramp = 1u
.param reset_end = {ramp*1.71/vdd}
* 1 for the operating point at full supply that the runs from zero are compared with
.param supply_start = 0

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
vdda_source vdda_board 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
vddd_source vddd_board 0 pwl(0 {vddd*supply_start} {ramp} {vddd})
vcsa_rst csa_rst_board 0 pwl(0 0 {reset_end} {vddd*reset_end/ramp} {reset_end+0.5u} {vddd*min(1, (reset_end+0.5u)/ramp)} {reset_end+0.501u} 0)
vfast fb_fast_board 0 pwl(0 0 {reset_end+0.5u} 0 {reset_end+0.501u} {vddd*min(1, (reset_end+0.5u)/ramp)} {reset_end+2u} {vddd*min(1, (reset_end+2u)/ramp)} {reset_end+2.001u} 0)
vrst pd_rst_board 0 pwl(0 {vddd*supply_start} {ramp} {vddd})
vhold pd_hold_board 0 0

.control
define max_of(a, b) (a + b + abs(a - b))/2

* every self-biased loop and slow bias node of the channel, compared at the end of each run with the
* operating point at full supply: the beta multiplier, the rail's gate, booster and shunt, both csas' bias
* legs and feedback lines, and the shaper's common-mode loops
set loop_nodes = ( xchannel.xbias.nbias xchannel.xbias.core_left xchannel.xrail.gate xchannel.xrail.boost xchannel.xrail.cascode_p xchannel.xrail.shunt_gate xchannel.xcsa.xmain_vcn_raw xchannel.xcsa.xmain_pb_raw xchannel.xcsa.xmain_pc_raw xchannel.xcsa.xmain_vref xchannel.xcsa.xreplica_vcn_raw xchannel.xcsa.xreplica_pb_raw xchannel.xcsa.xreplica_pc_raw xchannel.xcsa.xreplica_vref xchannel.ifb xchannel.ifb_fast xchannel.xshaper.xota1.cmfb xchannel.xshaper.xota2.cmfb )
alterparam supply_start = 1
reset
op
set loop_values = ( )
foreach node $loop_nodes
  let value = v($node)
  set loop_values = ( $loop_values "$&value" )
end
alterparam supply_start = 0

save v(vdda) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.outp) v(xchannel.outn) v(xchannel.ib_csa) v(xchannel.ib_rail) v(xchannel.ib_sh) v(xchannel.ib_pd) v(xchannel.ib_disc) v(xchannel.ifb) v(xchannel.ifb_fast)
foreach node $loop_nodes
  save v($node)
end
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
  foreach node xchannel.sig xchannel.ref xchannel.ib_csa xchannel.ib_rail xchannel.ib_sh xchannel.ib_pd xchannel.ib_disc xchannel.ifb xchannel.ifb_fast
    let final = v($node)[points-1]
    meas tran earlier find v($node) at=$&check_time
    if abs(final - earlier) gt 0.25m
      echo Error: $node still drifts at the end of the run
    end
    let node_settled_us = (vecmax((abs(v($node) - final) gt 1m)*time) - supply_up)*1e6
    echo settled: $node at $&node_settled_us us
    let settled = max_of(settled, vecmax((abs(v($node) - final) gt 1m)*time))
  end

  * vq within 0.25 mV, since each millivolt left on it puts 10 fC into each csa
  let vq_final = v(xchannel.vq)[points-1]
  meas tran vq_earlier find v(xchannel.vq) at=$&check_time
  if abs(vq_final - vq_earlier) gt 0.06m
    echo Error: vq still drifts at the end of the run
  end
  let node_settled_us = (vecmax((abs(v(xchannel.vq) - vq_final) gt 0.25m)*time) - supply_up)*1e6
  echo settled: xchannel.vq at $&node_settled_us us
  let settled = max_of(settled, vecmax((abs(v(xchannel.vq) - vq_final) gt 0.25m)*time))

  let common_mode = (v(xchannel.outp) + v(xchannel.outn))/2
  let cm_final = common_mode[points-1]
  let node_settled_us = (vecmax((abs(common_mode - cm_final) gt 1m)*time) - supply_up)*1e6
  echo settled: shaper output common mode at $&node_settled_us us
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

  * every loop node at the end against the operating point; a loop that rests dead voids the run
  let loop_error_mv = 0
  let index = 1
  foreach node $loop_nodes
    set loop_value = $loop_values[$&index]
    let node_error_mv = abs(v($node)[points-1] - $loop_value)*1e3
    if node_error_mv gt 20
      echo Error: $node ends $&node_error_mv mV from its operating point
    end
    let loop_error_mv = max_of(loop_error_mv, node_error_mv)
    let index = index + 1
  end
  echo ramp = $ramp
  print settle_us loop_error_mv
end
.endc
.end
