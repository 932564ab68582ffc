short trigger, an event during the detector's reset and an overload, with the readout controller

* trim_code comes from the channel's own search, run before this deck by goplex/chain.py
.param trim_code = 1
.param threshold_fc = 2

.include benches/include/channel.sp
.include benches/include/clock.sp
.include benches/include/controller.sp
vdda_source vdda_board 0 {vdd}
vddd_source vddd_board 0 {vddd}
vreset rst_board 0 pwl(0 0 100n 0 101n {vddd})

* the shaper's gain at this corner, from the channel's own search, so that thresholds are in fC
.param gain_mv_fc = 10

* the threshold drops to 1 fC once the short trigger is released
.param threshold_later_fc = 1
.param threshold_change_at = 3245.5n

* short trigger at 2595.5 ns: 2.5 fC at 2 fC, above threshold for less than the synchronizer's delay
* event during reset at 3295.5 ns: 100 fC, 10 fC while the detector tracks back, then 10 fC at 4695.5 ns
* overload at 5395.5 ns: 1 pC
.param unit_current = {1e-15/11n}
idet_short strip 0 pwl(0 0 2595.5n 0 2596.5n {2.5*unit_current} 2606.5n {2.5*unit_current} 2607.5n 0)
idet_large strip 0 pwl(0 0 3295.5n 0 3296.5n {100*unit_current} 3306.5n {100*unit_current} 3307.5n 0)
idet_during strip 0 pwl(0 0 3685.5n 0 3686.5n {10*unit_current} 3696.5n {10*unit_current} 3697.5n 0)
idet_after strip 0 pwl(0 0 4695.5n 0 4696.5n {10*unit_current} 4706.5n {10*unit_current} 4707.5n 0)
idet_overload strip 0 pwl(0 0 5395.5n 0 5396.5n {1000*unit_current} 5406.5n {1000*unit_current} 5407.5n 0)

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(valid) v(pileup) v(busy)
tran 0.2n 7400n
.include benches/include/event_vectors.sp

set window_at = 2590n
set drift_at = 2390n
.include benches/include/event_window.sp

* short trigger from idle: how long trig stays high, then the event check
meas tran trig_rise when v(trig)=0.9 rise=1 td=2590n
meas tran trig_fall when v(trig)=0.9 fall=1 td=2590n
let trig_ns = (trig_fall - trig_rise)*1e9
let events_held = 0
let start = 2595.5n
.include benches/include/event_check.sp
echo short event: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let short_held = events_held
print trig_ns short_held

* event during reset: the reset phase that the second event met, from the first event's hold
let hold_high_first = (v(pd_hold) gt 0.9)*(time gt 3295.5n)*(time lt 3295.5n + 650n)
let first_hold_end = vecmax(hold_high_first*time)
let during_ns = (3685.5n - first_hold_end)*1e9

* only the last of the three is judged: nothing of the first two may be left on the hold nodes
let events_held = 0
let start = 4695.5n
.include benches/include/event_check.sp
echo last event: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let next_held = events_held
print during_ns next_held

* overload: the rail and the replica through it, then a hold and no stale peak 2 us after the charge
meas tran overload_p_base find v(hold_p) at=5390n
meas tran overload_n_base find v(hold_n) at=5390n
meas tran overload_vq_base find v(xchannel.vq) at=5390n
meas tran overload_ref_base find v(xchannel.ref) at=5390n
meas tran overload_vq_low min v(xchannel.vq) from=5395n to=7400n
meas tran overload_ref_high max v(xchannel.ref) from=5395n to=7400n
meas tran overload_ref_low min v(xchannel.ref) from=5395n to=7400n
meas tran overload_sig_high max v(xchannel.sig) from=5395n to=7400n
let vq_dip_mv = (overload_vq_base - overload_vq_low)*1e3
let ref_excursion_mv = max_of(overload_ref_high - overload_ref_base, overload_ref_base - overload_ref_low)*1e3
let sig_top_v = overload_sig_high
meas tran overload_trig_rise when v(trig)=0.9 rise=1 td=5390n
meas tran overload_hold_rise when v(pd_hold)=0.9 rise=1 td=5390n
meas tran overload_trig_end when v(trig)=0.9 fall=last
meas tran overload_busy_end when v(busy)=0.9 fall=last
meas tran overload_p_end find v(hold_p) at=7390n
meas tran overload_n_end find v(hold_n) at=7390n
meas tran overload_busy_last find v(busy) at=7390n
let trig_us = (overload_trig_end - 5395.5n)*1e6
let idle_us = (overload_busy_end - 5395.5n)*1e6
let overload_returned = (overload_hold_rise gt overload_trig_rise)*(overload_busy_last lt 0.9)*(abs(overload_p_end - overload_p_base) lt 10m)*(abs(overload_n_end - overload_n_base) lt 10m)
print vq_dip_mv ref_excursion_mv sig_top_v trig_us idle_us overload_returned
.endc
.end
