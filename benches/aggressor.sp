false triggers with the logic aggressor toggling

* 100 readout-clock cycles at a 2 fC threshold; one 10 fC reference event at 2300 ns must fire
* the threshold is set from the gain of the trim search and printed in fC at the reference event's gain
.param trim_code = 1
.param threshold_fc = 2
.param charge_fc = 10
.param charge_start = 2300n

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
.include benches/include/static.sp
.include benches/include/charge.sp
* the clock runs from the start, its rising edges at 12.5 ns plus whole periods
.param clock_start = 12.5n
.include benches/include/clock.sp
.include benches/include/aggressor.sp
* armed from 200 ns to 2200 ns so that the hold nodes catch the largest excursion
vrst pd_rst_board 0 pwl(0 {vddd} 199n {vddd} 200n 0 2199n 0 2200n {vddd})
vhold pd_hold_board 0 0

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source) v(hold_p) v(hold_n) v(trig) i(vddd_source) v(det_in) v(xchannel.xcsa.replica_in)
.include benches/include/window.sp
.include benches/include/trim_search.sp

* the 2 fC threshold at the gain that the search measured at this corner
alterparam gain_mv_fc = $&trim_gain_mv_fc
alterparam charge_fc = 10
alterparam charge_start = 2300n
set search_gain = "$&trim_gain_mv_fc"
reset
tran 0.2n 2550n
let diff = v(xchannel.outp) - v(xchannel.outn)
let held = v(hold_p) - v(hold_n)

* reference gain
meas tran base find diff at=2295n
meas tran peak max diff from=2300n to=2450n
let gain_mv_fc = (peak - base)*1e3/10

* trig rising edges inside and outside the reference window
let points = length(time)
let above = v(trig) gt 0.9
let rising = above[1,points-1]*(1 - above[0,points-2])
let later = time[1,points-1]
let inside = (later gt 2300n)*(later lt 2500n)
let reference_fired = floor(mean(rising*inside)*(points - 1) + 0.5)
let false_triggers = floor(mean(rising*(1 - inside))*(points - 1) + 0.5)

* largest excursion before the reference, and what the armed detector held
meas tran diff_high max diff from=100n to=2290n
meas tran diff_low min diff from=100n to=2290n
meas tran held_before find held at=195n
meas tran held_after find held at=2195n
meas tran aggressor_current avg i(vddd_source) from=100n to=2290n
let excursion_fc = max_of(diff_high - base, base - diff_low)*1e3/gain_mv_fc
let hold_fc = (held_after - held_before)*1e3/gain_mv_fc
let aggressor_ma = -aggressor_current*1e3
let threshold_mv = 2*$search_gain
let threshold_fc = threshold_mv/gain_mv_fc
print threshold_mv threshold_fc gain_mv_fc reference_fired false_triggers excursion_fc hold_fc aggressor_ma

* where a miss comes from: vq and each csa input against their levels at 100 ns
meas tran vq_start find v(xchannel.vq) at=100n
meas tran vq_high max v(xchannel.vq) from=100n to=2290n
meas tran vq_low min v(xchannel.vq) from=100n to=2290n
meas tran main_start find v(det_in) at=100n
meas tran main_high max v(det_in) from=100n to=2290n
meas tran main_low min v(det_in) from=100n to=2290n
meas tran replica_start find v(xchannel.xcsa.replica_in) at=100n
meas tran replica_high max v(xchannel.xcsa.replica_in) from=100n to=2290n
meas tran replica_low min v(xchannel.xcsa.replica_in) from=100n to=2290n
let vq_mv = max_of(vq_high - vq_start, vq_start - vq_low)*1e3
let main_input_mv = max_of(main_high - main_start, main_start - main_low)*1e3
let replica_input_mv = max_of(replica_high - replica_start, replica_start - replica_low)*1e3
print vq_mv main_input_mv replica_input_mv
if reference_fired < 1
  echo Error: the 10 fC reference event did not fire
end
.endc
.end
