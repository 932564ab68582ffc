disturbance of the csa pair alone from a 100 mV supply step with 1 ns edges

.param charge_fc = 10
.param charge_start = 1u
.param step_at = 300n

.include blocks/rail.spice
.include blocks/bias.spice

.include benches/include/dummy_code.sp
.include benches/include/dummy_trim.sp
xpair det_in det_ref sig ref vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib ifb ifb_fast vdd 0 csa_pair
* the control section sets the specification's step levels, which hold whatever the corner
vdd_source vdd 0 pwl(0 {vdd} 1.3u {vdd})

* quiet rail and bias block on the stepped supply
xrail vq csa_rst ib_rail vdd 0 rail
xbias ib ib_rail ib_sh ib_pd ib_disc ifb ifb_fast vdd 0 bias
cwire_vq vq 0 40f
cwire_ib ib 0 60f
cwire_ib_rail ib_rail 0 60f
cwire_ifb ifb 0 60f
cwire_ifb_fast ifb_fast 0 60f

* the bias block's other outputs into diodes like their blocks' own
xload_sh ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_disc ib_disc ib_disc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector: 10 pF to det_ref through 50 ohm, det_ref back to the detector ground on its own pin
cstrip strip det_ref 10p
rstrip strip det_in 50
ldet_ref det_ref det_ref_bond 2n
rdet_ref det_ref_bond 0 0.2
idet strip 0 pwl(0 0 {charge_start} 0 {charge_start+1n} {charge_fc*1e-15/11n} {charge_start+11n} {charge_fc*1e-15/11n} {charge_start+12n} 0)

* shaper inputs: its 1 pF input capacitor into a virtual ground, and the wire to it
xshaper_sig sig virtual sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xshaper_ref ref virtual sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vvirtual virtual 0 0.6
cwire_sig sig 0 40f
cwire_ref ref 0 40f

* csas released through logic buffers on their own supply
vddd vddd 0 {vddd}
vcsa_rst csa_rst_board 0 0
vfast fb_fast_board 0 0
xcsa_rst_buffer csa_rst_board 0 0 vddd vddd csa_rst sky130_fd_sc_hd__buf_2
xfast_buffer fb_fast_board 0 0 vddd vddd fb_fast sky130_fd_sc_hd__buf_2

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(sig) v(ref) v(vq) v(det_in) v(xpair.replica_in)

* 1.71 V rising to 1.81 V, then 1.89 V falling to 1.79 V, at 300 ns
* The same run without the step is taken away, so only the step's own charge remains. That also
* removes the few millivolts that the outputs still drift from the operating point at the cold corners.
foreach level 1.71 1.89
  if $level < 1.8
    set final = 1.81
  else
    set final = 1.79
  end
  alter @vdd_source[pwl] = [ 0 $level 300n $level 301n $final ]
  tran 0.2n 1.3u
  linearize v(sig) v(ref) v(vq) v(det_in) v(xpair.replica_in)
  set stepped = $curplot

  alter @vdd_source[pwl] = [ 0 $level 1.3u $level ]
  tran 0.2n 1.3u
  linearize v(sig) v(ref) v(vq) v(det_in) v(xpair.replica_in)
  let diff = v(sig) - v(ref)

  * operating window before the step
  meas tran vq_op find v(vq) at=290n
  meas tran main_op find v(det_in) at=290n
  meas tran replica_op find v(xpair.replica_in) at=290n
  meas tran sig_op find v(sig) at=290n
  meas tran ref_op find v(ref) at=290n
  meas tran sig_start find v(sig) at=10n
  let sig_drift_mv = (sig_op - sig_start)*1e3
  if (vq_op < 0.95) | (vq_op > 1.45)
    echo Error: vq outside 0.95 to 1.45 V
  end
  if (main_op < 0.12) | (main_op > 0.3) | (replica_op < 0.12) | (replica_op > 0.3)
    echo Error: a csa input outside 0.12 to 0.3 V
  end
  if (sig_op < 0.45) | (sig_op > 0.8) | (ref_op < 0.45) | (ref_op > 0.8)
    echo Error: a csa output outside 0.45 to 0.8 V
  end
  if abs(sig_drift_mv) > 10
    echo Error: sig still moving before the step
  end

  * reference gain from the 10 fC pulse at 1 us
  meas tran base find diff at=998n
  meas tran peak max diff from=1u to=1.3u
  let gain_mv_fc = (peak - base)*1e3/10

  * excursions in the 600 ns after the step
  let change = ({$stepped}.v(sig) - {$stepped}.v(ref)) - (v(sig) - v(ref))
  let vq_change = {$stepped}.v(vq) - v(vq)
  let main_change = {$stepped}.v(det_in) - v(det_in)
  let replica_change = {$stepped}.v(xpair.replica_in) - v(xpair.replica_in)
  meas tran change_high max change from=298n to=900n
  meas tran change_low min change from=298n to=900n
  meas tran vq_high max vq_change from=298n to=900n
  meas tran vq_low min vq_change from=298n to=900n
  meas tran main_high max main_change from=298n to=900n
  meas tran main_low min main_change from=298n to=900n
  meas tran replica_high max replica_change from=298n to=900n
  meas tran replica_low min replica_change from=298n to=900n
  let excursion_mv = max_of(change_high, -change_low)*1e3
  let dist_fc = excursion_mv/gain_mv_fc
  let vq_mv = max_of(vq_high, -vq_low)*1e3
  let main_input_mv = max_of(main_high, -main_low)*1e3
  let replica_input_mv = max_of(replica_high, -replica_low)*1e3
  echo step from $level V
  print vq_op main_op replica_op sig_op ref_op sig_drift_mv
  print gain_mv_fc dist_fc vq_mv main_input_mv replica_input_mv
end
.endc
.end
