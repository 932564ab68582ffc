csa pair and quiet rail block bench
.include blocks/csa.spice
.include blocks/csa_pair.spice
.include blocks/csa_bias.spice
.include blocks/csa_dummy.spice
.include blocks/rail.spice
.include benches/include/dummy_code.sp
.include benches/include/dummy_trim.sp

.param charge=10f
.param ramp=0

* supply, start-up sequence and bias stand-ins
* The operating point is found with csa_rst high, as after a power-on reset, because a released csa has nothing but ifb to settle its 10 pF input.
vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vrst csa_rst 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vfast fb_fast 0 pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0)
iib_rail vdd ib_rail 10u
iib_csa vdd ib_csa 10u
iifb ifb 0 40n
iifb_fast ifb_fast 0 4u

* detector, electrons drawn out of det_in at 14 us
cdet detector 0 10p
rs detector det_in 50
idet detector 0 pwl(0 0 14u 0 14.001u {charge/11n} 14.011u {charge/11n} 14.012u 0)
vdet_ref det_ref 0 0

* feedback capacitor probe, for the charge gain at this corner
vprobe probe 0 dc 0 ac 1
xprobe probe 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11.05

xrail vq csa_rst ib_rail vdd 0 rail
xpair det_in det_ref sig ref vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib_csa ifb ifb_fast vdd 0 csa_pair

* fold saturation probes
* Each copies its fold sink's gate at the sink's density, so its V_DSsat is the sink's.
xsense_main vdd xpair.xmain_ib_quiet 0 0 sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
xsense_replica vdd xpair.xreplica_ib_quiet 0 0 sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98

* shaper input loads
cload_sig sig virtual 1p
cwire_sig sig 0 50f
cload_ref ref virtual 1p
cwire_ref ref 0 50f
vvirtual virtual 0 0.6

.control
save v(sig) v(ref) v(vq) v(det_in) v(xpair.replica_in) i(vdd) i(vprobe) v(xpair.xmain_fold) v(xpair.xreplica_fold)
save @m.xsense_main.msky130_fd_pr__nfet_01v8[vdsat] @m.xsense_replica.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsense_main.msky130_fd_pr__nfet_01v8[id] @m.xsense_replica.msky130_fd_pr__nfet_01v8[id]
save @m.xrail.xsource_casc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrail.xclamp.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrail.xtop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrail.xreplica.msky130_fd_pr__pfet_01v8[id] @m.xrail.xztc_src.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrail.xtail.msky130_fd_pr__pfet_01v8_lvt[id]

* supply rejection at 20 MHz, csas in reset
ac dec 20 1k 100meg
meas ac vq_db find vdb(vq) at=20e6
meas ac det_in_db find vdb(det_in) at=20e6
meas ac replica_in_db find vdb(xpair.replica_in) at=20e6
let rejection_vq_db = -vq_db
let rejection_det_in_db = -det_in_db
let rejection_replica_in_db = -replica_in_db
let probe_imag = imag(i(vprobe))
meas ac probe_current find probe_imag at=1e6
let feedback_ff = abs(probe_current)/(2*pi*1e6)*1e15
set feedback_value = $&feedback_ff
print rejection_vq_db rejection_det_in_db rejection_replica_in_db feedback_ff

* idle levels after the start-up sequence, then 10 fC
tran 1n 14.3u 0 2n
meas tran vq_op find v(vq) at=13.9u
meas tran det_in_op find v(det_in) at=13.9u
meas tran replica_in_op find v(xpair.replica_in) at=13.9u
meas tran sig_op find v(sig) at=13.9u
meas tran ref_op find v(ref) at=13.9u
meas tran sig_early find v(sig) at=13.5u
meas tran supply_a avg i(vdd) from=13u to=13.9u
meas tran sense_a avg @m.xsense_main.msky130_fd_pr__nfet_01v8[id] from=13u to=13.9u
let supply_ma = -supply_a*1e3 - 2*sense_a*1e3

* reset against operation: the pair's draw on vq is what the rail's source gives less its own legs and shunt
let rail_own = @m.xrail.xtop.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xreplica.msky130_fd_pr__pfet_01v8[id] + @m.xrail.xztc_src.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xrail.xtail.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_draw = abs(@m.xrail.xsource_casc.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(rail_own) - @m.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xrail.xclamp.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran draw_reset avg pair_draw from=1.3u to=1.49u
meas tran draw_operation avg pair_draw from=13u to=13.9u
let vq_draw_reset_ua = 1e6*draw_reset
let vq_draw_operation_ua = 1e6*draw_operation
let vq_draw_step_ua = vq_draw_operation_ua - vq_draw_reset_ua
print vq_draw_reset_ua vq_draw_operation_ua vq_draw_step_ua
meas tran fold_main_reset find v(xpair.xmain_fold) at=1.45u
meas tran fold_replica_reset find v(xpair.xreplica_fold) at=1.45u
meas tran vdsat_main_reset find @m.xsense_main.msky130_fd_pr__nfet_01v8[vdsat] at=1.45u
meas tran vdsat_replica_reset find @m.xsense_replica.msky130_fd_pr__nfet_01v8[vdsat] at=1.45u
meas tran fold_main_operation find v(xpair.xmain_fold) at=13.9u
meas tran fold_replica_operation find v(xpair.xreplica_fold) at=13.9u
meas tran vdsat_main_operation find @m.xsense_main.msky130_fd_pr__nfet_01v8[vdsat] at=13.9u
meas tran vdsat_replica_operation find @m.xsense_replica.msky130_fd_pr__nfet_01v8[vdsat] at=13.9u
let fold_margin_reset_mv = 1e3*min(fold_main_reset - vdsat_main_reset, fold_replica_reset - vdsat_replica_reset)
let fold_margin_operation_mv = 1e3*min(fold_main_operation - vdsat_main_operation, fold_replica_operation - vdsat_replica_operation)
print fold_main_reset vdsat_main_reset fold_main_operation vdsat_main_operation fold_margin_reset_mv fold_margin_operation_mv
meas tran sig_release find v(sig) at=1.52u
meas tran ref_release find v(ref) at=1.52u
meas tran sig_fast_end find v(sig) at=2u
meas tran ref_fast_end find v(ref) at=2u
let release_sig_mv = 1e3*(sig_release - sig_op)
let release_ref_mv = 1e3*(ref_release - ref_op)
let fast_end_sig_mv = 1e3*(sig_fast_end - sig_op)
let fast_end_ref_mv = 1e3*(ref_fast_end - ref_op)
print release_sig_mv release_ref_mv fast_end_sig_mv fast_end_ref_mv
let sig_drift_mv = 1e3*(sig_op - sig_early)
print supply_ma sig_drift_mv
if (vq_op < 0.95) | (vq_op > 1.45)
  echo Error: vq outside 0.95 to 1.45 V
end
if (det_in_op < 0.12) | (det_in_op > 0.3) | (replica_in_op < 0.12) | (replica_in_op > 0.3)
  echo Error: a csa input outside 0.12 to 0.3 V
end
if (sig_op < 0.45) | (sig_op > 0.8) | (ref_op < 0.45) | (ref_op > 0.8)
  echo Error: a csa output outside 0.45 to 0.8 V
end
if abs(sig_drift_mv) > 2
  echo Error: sig still moving before the pulse
end
let difference = v(sig) - v(ref)
meas tran peak_10 max v(sig) from=14u to=14.3u
meas tran difference_peak_10 max difference from=14u to=14.3u
meas tran ref_high_10 max v(ref) from=14u to=14.3u
meas tran ref_low_10 min v(ref) from=14u to=14.3u
let gain_10_mv_fc = (peak_10 - sig_op)*1e3/10
let difference_gain_10_mv_fc = (difference_peak_10 - (sig_op - ref_op))*1e3/10
let ref_excursion_10_mv = 1e3*max(abs(ref_high_10 - ref_op), abs(ref_low_10 - ref_op))
print gain_10_mv_fc difference_gain_10_mv_fc ref_excursion_10_mv

* 100 fC
alterparam charge=100f
reset
tran 1n 14.3u 0 2n
meas tran base_100 find v(sig) at=13.9u
meas tran ref_base_100 find v(ref) at=13.9u
meas tran vq_base_100 find v(vq) at=13.9u
let difference = v(sig) - v(ref)
meas tran peak_100 max v(sig) from=14u to=14.3u
meas tran difference_peak_100 max difference from=14u to=14.3u
meas tran ref_high_100 max v(ref) from=14u to=14.3u
meas tran ref_low_100 min v(ref) from=14u to=14.3u
meas tran vq_low_100 min v(vq) from=14u to=14.3u
let gain_100_mv_fc = (peak_100 - base_100)*1e3/100
let gain_100_ratio = (peak_100 - base_100)/(100/$feedback_value)
let difference_gain_100_ratio = (difference_peak_100 - (base_100 - ref_base_100))/(100/$feedback_value)
let ref_excursion_100_mv = 1e3*max(abs(ref_high_100 - ref_base_100), abs(ref_low_100 - ref_base_100))
let vq_dip_100_mv = 1e3*(vq_base_100 - vq_low_100)
print gain_100_mv_fc gain_100_ratio difference_gain_100_ratio ref_excursion_100_mv vq_dip_100_mv

* start-up from a 1 us supply ramp
alterparam charge=0
alterparam ramp=1
reset
tran 2n 20u 0 5n
meas tran sig_end find v(sig) at=20u
meas tran ref_end find v(ref) at=20u
meas tran sig_before find v(sig) at=18u
let sig_error = abs(v(sig) - sig_end)
let ref_error = abs(v(ref) - ref_end)
meas tran sig_settle when sig_error=1m cross=last
meas tran ref_settle when ref_error=1m cross=last
let startup_us = max(sig_settle, ref_settle)*1e6
let startup_last_drift_mv = 1e3*(sig_end - sig_before)
print startup_us startup_last_drift_mv
.endc
.end
