disturbance from a 100 mV supply step with 1 ns edges

* step_from and step_to are the specification's levels, whatever the corner
.param trim_code = 1
.param threshold_fc = 2
.param charge_fc = 10
.param charge_start = 20n
.param step_from = {vdd}
.param step_to = {step_from < 1.8 ? step_from + 0.1 : step_from - 0.1}
.param step_at = 400n

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
.include benches/include/charge.sp
vdda_source vdda_board 0 ac 1 pwl(0 {step_from} {step_at} {step_from} {step_at+1n} {step_to})
vddd_source vddd_board 0 {vddd}
vcsa_rst csa_rst_board 0 0
vfast fb_fast_board 0 0
* armed from 300 ns so that the hold nodes catch the disturbance
vrst pd_rst_board 0 pwl(0 {vddd} 299n {vddd} 300n 0)
vhold pd_hold_board 0 0

* 1 in a mismatch sample, where the neighbouring dummy codes are left out
vmismatch mismatch_flag 0 {MC_MM_SWITCH}

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source) v(hold_p) v(hold_n) v(det_in) v(det_ref) v(xchannel.xcsa.replica_in) v(mismatch_flag)
.include benches/include/window.sp

* rejection of vdda at 20 MHz, at vq and at each csa input
ac dec 10 1k 100meg
meas ac vq_gain find vdb(xchannel.vq) at=20meg
meas ac main_gain find vdb(det_in) at=20meg
meas ac replica_gain find vdb(xchannel.xcsa.replica_in) at=20meg
let vq_rejection_db = -vq_gain
let main_rejection_db = -main_gain
let replica_rejection_db = -replica_gain
print vq_rejection_db main_rejection_db replica_rejection_db
.include benches/include/trim_search.sp

* 1.71 V rising to 1.81 V, then 1.89 V falling to 1.79 V, at the chosen dummy code and, in a corner run, its neighbours
let mismatch_run = v(mismatch_flag)[0]
set codes = ( $dummy_code_value )
if mismatch_run < 0.5
  if $dummy_code_value > 0
    let code_below = $dummy_code_value - 1
    set codes = ( $codes "$&code_below" )
  end
  if $dummy_code_value < 31
    let code_above = $dummy_code_value + 1
    set codes = ( $codes "$&code_above" )
  end
end
foreach code $codes
  alterparam dummy_code = $code
  set name = dist_fc
  if $code < $dummy_code_value
    set name = dist_below_fc
  end
  if $code > $dummy_code_value
    set name = dist_above_fc
  end
  foreach level 1.71 1.89
    alterparam step_from = $level
    reset
    tran 0.2n 700n
    let diff = v(xchannel.outp) - v(xchannel.outn)
    let held = v(hold_p) - v(hold_n)

    * reference gain from the 10 fC pulse at 20 ns
    meas tran base find diff at=18n
    meas tran peak max diff from=20n to=200n
    let gain_mv_fc = (peak - base)*1e3/10

    * excursions after the step, against their values just before it
    meas tran diff_before find diff at=395n
    meas tran diff_high max diff from=395n to=700n
    meas tran diff_low min diff from=395n to=700n
    meas tran held_before find held at=395n
    meas tran held_after find held at=700n
    meas tran vq_before find v(xchannel.vq) at=395n
    meas tran vq_high max v(xchannel.vq) from=395n to=700n
    meas tran vq_low min v(xchannel.vq) from=395n to=700n
    meas tran main_before find v(det_in) at=395n
    meas tran main_high max v(det_in) from=395n to=700n
    meas tran main_low min v(det_in) from=395n to=700n
    meas tran replica_before find v(xchannel.xcsa.replica_in) at=395n
    meas tran replica_high max v(xchannel.xcsa.replica_in) from=395n to=700n
    meas tran replica_low min v(xchannel.xcsa.replica_in) from=395n to=700n
    let excursion_mv = max_of(diff_high - diff_before, diff_before - diff_low)*1e3
    let $name = excursion_mv/gain_mv_fc
    let hold_fc = abs(held_after - held_before)*1e3/gain_mv_fc
    let vq_mv = max_of(vq_high - vq_before, vq_before - vq_low)*1e3
    let main_input_mv = max_of(main_high - main_before, main_before - main_low)*1e3
    echo step from $level V at dummy code $code
    let replica_input_mv = max_of(replica_high - replica_before, replica_before - replica_low)*1e3
    print gain_mv_fc $name hold_fc vq_mv main_input_mv replica_input_mv
  end
end
.endc
.end
