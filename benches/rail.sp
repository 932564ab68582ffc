quiet rail against a 100 mV vdda step, with the bias block and the csa pair as its load

* step_from and step_to are the specification's levels, whatever the corner
.param step_from = {vdd}
.param step_to = {step_from < 1.8 ? step_from + 0.1 : step_from - 0.1}

vdda vdda 0 dc {step_from} ac 1 pwl(0 {step_from} 100n {step_from} 101n {step_to})
vrail_supply vdda rail_vdd 0
xbias ib_csa bias_rail ib_sh ib_pd ib_disc ifb ifb_fast vdda 0 bias
vbias_rail bias_rail ib_rail 0
xrail vq csa_rst ib_rail rail_vdd 0 rail
cwire_vq vq 0 40f
vload vq load_vq 0
.include benches/include/dummy_code.sp
.include benches/include/dummy_trim.sp
xpair det_in det_ref sig ref load_vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib_csa ifb ifb_fast vdda 0 csa_pair

* csas released, as in the channel's benches
vcsa_rst csa_rst 0 0
vfast fb_fast 0 0

* detector and shaper input loads
cdet detector 0 10p
rs detector det_in 50
vdet_ref det_ref 0 0
cload_sig sig virtual 1p
cload_ref ref virtual 1p
vvirtual virtual 0 0.6

* the other bias outputs
xload_sh ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_disc ib_disc ib_disc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
define max_of(a, b) (a + b + abs(a - b))/2

define worse(rise, fall) (rise*(abs(rise) ge abs(fall)) + fall*(abs(rise) lt abs(fall)))

* The input devices are probed by the names that the finger merge gives them from their nets.
save v(vq) v(vdda) v(det_in) v(xpair.replica_in) i(vrail_supply) i(vload) i(vbias_rail)
save @m.xrail.xsource_casc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrail.xgate_sink.msky130_fd_pr__nfet_01v8[id]
save @m.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrail.xclamp.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrail.xtop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrail.xreplica.msky130_fd_pr__pfet_01v8[id]
save @m.xrail.xztc_src.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrail.xtail.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xpair.xm_xmain_fold_det_in_vq.msky130_fd_pr__pfet_01v8[id] @m.xpair.xm_xreplica_fold_replica_in_vq.msky130_fd_pr__pfet_01v8[id]

* idle levels at the corner's supply
op
let supply_v = v(vdda)
let vq_v = v(vq)
let main_input_v = v(det_in)
let replica_input_v = v(xpair.replica_in)
let load_ua = i(vload)*1e6
let rail_overhead_ua = (i(vrail_supply) - i(vload))*1e6
print vq_v main_input_v replica_input_v load_ua rail_overhead_ua
set supply = $&supply_v
set operating_ua = $&load_ua

* the csa pair's draw on vq in reset and in operation
alter vcsa_rst dc = $supply
op
let load_reset_ua = i(vload)*1e6
let load_reset_change_ua = load_reset_ua - $operating_ua
print load_reset_ua load_reset_change_ua
alter vcsa_rst dc = 0

* every current into and out of vq between the step levels
dc vdda 1.7 1.9 0.01
let source = abs(@m.xrail.xsource_casc.msky130_fd_pr__pfet_01v8_lvt[id])
let gate_sink = abs(@m.xrail.xgate_sink.msky130_fd_pr__nfet_01v8[id])
let shunt = abs(@m.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id])
let clamp = abs(@m.xrail.xclamp.msky130_fd_pr__nfet_01v8_lvt[id])
let top = abs(@m.xrail.xtop.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = abs(@m.xrail.xreplica.msky130_fd_pr__pfet_01v8[id])
let ztc_src = abs(@m.xrail.xztc_src.msky130_fd_pr__pfet_01v8_lvt[id])
let tail = abs(@m.xrail.xtail.msky130_fd_pr__pfet_01v8_lvt[id])
let main_input = abs(@m.xpair.xm_xmain_fold_det_in_vq.msky130_fd_pr__pfet_01v8[id])
let replica_input = abs(@m.xpair.xm_xreplica_fold_replica_in_vq.msky130_fd_pr__pfet_01v8[id])
let pair = i(vload)
let bias = i(vbias_rail)

* The sum leaves out the shunt, which is the loop's answer to it.
let into_vq = source - pair - clamp - top - replica - ztc_src - tail
foreach name source gate_sink shunt clamp top replica ztc_src tail main_input replica_input pair bias into_vq
  meas dc {$name}_here find $name at=$supply
  meas dc {$name}_low find $name at=1.71
  meas dc {$name}_rise find $name at=1.81
  meas dc {$name}_fall find $name at=1.79
  meas dc {$name}_high find $name at=1.89
  let {$name}_ua = {$name}_here*1e6
  let {$name}_change_ua = worse({$name}_rise - {$name}_low, {$name}_high - {$name}_fall)*1e6
  print {$name}_ua {$name}_change_ua
end
let source_change_ua = abs(source_change_ua)
let load_change_ua = abs(pair_change_ua)
let source_resistance_kohm = 0.1/abs(source_rise - source_low)/1e3
let bias_change_ppm = (bias_rise - bias_low)/bias_low*1e6
print source_change_ua load_change_ua source_resistance_kohm bias_change_ppm
set into_change = $&into_vq_change_ua

* 1.71 V rising to 1.81 V, then 1.89 V falling to 1.79 V
set rejections = ( )
set worst_rejections = ( )
set charges = ( )
foreach level 1.71 1.89
  alterparam step_from = $level
  reset

  * csa inputs where they work, or the run is void
  op
  if (v(vq) < 0.95) or (v(vq) > 1.45)
    echo Error: vq outside 0.95 to 1.45 V at $level V
  end
  if (v(det_in) < 0.12) or (v(det_in) > 0.3) or (v(xpair.replica_in) < 0.12) or (v(xpair.replica_in) > 0.3)
    echo Error: a csa input outside 0.12 to 0.3 V at $level V
  end

  * rejection of vdda at vq, at 20 MHz and the worst up to there
  ac dec 20 1k 100meg
  meas ac gain_db find vdb(vq) at=20meg
  meas ac worst_gain_db max vdb(vq) from=1k to=20meg
  let level_rejection_db = -gain_db
  let level_worst_db = -worst_gain_db
  set rejections = ( $rejections ($&level_rejection_db) )
  set worst_rejections = ( $worst_rejections ($&level_worst_db) )
  echo step from $level V
  print level_rejection_db level_worst_db

  * vq's largest excursion after the step, against its level just before it
  * The window runs 3 us, long enough for the shunt loop to take up a change of the source current.
  tran 0.2n 3.1u
  meas tran vq_before find v(vq) at=95n
  meas tran vq_high max v(vq) from=95n to=3.1u
  meas tran vq_low min v(vq) from=95n to=3.1u
  meas tran vq_end find v(vq) at=3.1u
  let excursion_mv = max_of(vq_high - vq_before, vq_before - vq_low)*1e3
  let level_charge_fc = 10*excursion_mv
  let end_mv = (vq_end - vq_before)*1e3
  set charges = ( $charges ($&level_charge_fc) )
  print excursion_mv level_charge_fc end_mv
end

* the worse of the two steps
compose rejection_list values $rejections
compose worst_list values $worst_rejections
compose charge_list values $charges
let rejection_db = vecmin(rejection_list)
let rejection_min_db = vecmin(worst_list)
let step_charge_fc = vecmax(charge_list)
let into_vq_change_ua = $into_change
print rejection_db rejection_min_db step_charge_fc into_vq_change_ua
.endc
.end
