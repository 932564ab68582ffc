pile-up, short trigger, an event during reset and an overload, with the readout controller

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

* the threshold drops to 1 fC once the event after the pile-up is released
.param threshold_later_fc = 1
.param threshold_change_at = 4645.5n

* short trigger at 2595.5 ns: 2.5 fC at 2 fC, above threshold for less than the synchronizer's delay
* pile-up at 3295.5 ns: 2.5 fC at 2 fC, then 10 fC 90 ns later, before the hold
* the same short trigger at 3995.5 ns, the event after the pile-up
* event during reset at 4695.5 ns: 100 fC, 10 fC while the detector tracks back, then 10 fC at 6095.5 ns
* overload at 6795.5 ns: 1 pC
.param unit_current = {1e-15/11n}
idet_short strip 0 pwl(0 0 2595.5n 0 2596.5n {2.5*unit_current} 2606.5n {2.5*unit_current} 2607.5n 0)
idet_first strip 0 pwl(0 0 3295.5n 0 3296.5n {2.5*unit_current} 3306.5n {2.5*unit_current} 3307.5n 0)
idet_second strip 0 pwl(0 0 3385.5n 0 3386.5n {10*unit_current} 3396.5n {10*unit_current} 3397.5n 0)
idet_next strip 0 pwl(0 0 3995.5n 0 3996.5n {2.5*unit_current} 4006.5n {2.5*unit_current} 4007.5n 0)
idet_large strip 0 pwl(0 0 4695.5n 0 4696.5n {100*unit_current} 4706.5n {100*unit_current} 4707.5n 0)
idet_during strip 0 pwl(0 0 5085.5n 0 5086.5n {10*unit_current} 5096.5n {10*unit_current} 5097.5n 0)
idet_after strip 0 pwl(0 0 6095.5n 0 6096.5n {10*unit_current} 6106.5n {10*unit_current} 6107.5n 0)
idet_overload strip 0 pwl(0 0 6795.5n 0 6796.5n {1000*unit_current} 6806.5n {1000*unit_current} 6807.5n 0)

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(valid) v(pileup) v(busy)
tran 0.2n 8800n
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

* pile-up: the second raw edge must come after the first has fallen and before the hold
meas tran first_fall when v(trig)=0.9 fall=1 td=3290n
meas tran second_rise when v(trig)=0.9 rise=2 td=3290n
meas tran hold_rise when v(pd_hold)=0.9 rise=1 td=3290n
if (second_rise le first_fall) or (second_rise ge hold_rise)
  echo Error: the second pulse does not fall between the first trigger and the hold
end
let edge_gap_ns = (second_rise - first_fall)*1e9
let hold_gap_ns = (hold_rise - second_rise)*1e9

* pileup at the middle of the corrupted event's valid, and of the next event's
meas tran valid_first_rise when v(valid)=0.9 rise=1 td=3290n
meas tran valid_first_fall when v(valid)=0.9 fall=1 td=3290n
let first_middle = (valid_first_rise + valid_first_fall)/2
meas tran pileup_first find v(pileup) at=$&first_middle
meas tran valid_next_rise when v(valid)=0.9 rise=1 td=3990n
meas tran valid_next_fall when v(valid)=0.9 fall=1 td=3990n
let next_middle = (valid_next_rise + valid_next_fall)/2
meas tran pileup_next find v(pileup) at=$&next_middle
let pileup_flagged = (pileup_first gt 0.9)*(pileup_next lt 0.9)
print edge_gap_ns hold_gap_ns pileup_flagged

* the short trigger again, right after the pile-up event; printed, no row holds it
meas tran next_trig_rise when v(trig)=0.9 rise=1 td=3990n
meas tran next_trig_fall when v(trig)=0.9 fall=1 td=3990n
let next_trig_ns = (next_trig_fall - next_trig_rise)*1e9
let events_held = 0
let start = 3995.5n
.include benches/include/event_check.sp
echo event after the pile-up: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let after_pileup_held = events_held
print next_trig_ns after_pileup_held

* event during reset: the reset phase that the second event met, from the first event's hold
let hold_high_first = (v(pd_hold) gt 0.9)*(time gt 4695.5n)*(time lt 4695.5n + 650n)
let first_hold_end = vecmax(hold_high_first*time)
let during_ns = (5085.5n - first_hold_end)*1e9

* only the last of the three is judged: nothing of the first two may be left on the hold nodes
let events_held = 0
let start = 6095.5n
.include benches/include/event_check.sp
echo last event: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let next_held = events_held
print during_ns next_held

* overload: the rail and the replica through it, then a hold and no stale peak 2 us after the charge
meas tran overload_p_base find v(hold_p) at=6790n
meas tran overload_n_base find v(hold_n) at=6790n
meas tran overload_vq_base find v(xchannel.vq) at=6790n
meas tran overload_ref_base find v(xchannel.ref) at=6790n
meas tran overload_vq_low min v(xchannel.vq) from=6795n to=8800n
meas tran overload_ref_high max v(xchannel.ref) from=6795n to=8800n
meas tran overload_ref_low min v(xchannel.ref) from=6795n to=8800n
meas tran overload_sig_high max v(xchannel.sig) from=6795n to=8800n
let vq_dip_mv = (overload_vq_base - overload_vq_low)*1e3
let ref_excursion_mv = max_of(overload_ref_high - overload_ref_base, overload_ref_base - overload_ref_low)*1e3
let sig_top_v = overload_sig_high
meas tran overload_trig_rise when v(trig)=0.9 rise=1 td=6790n
meas tran overload_hold_rise when v(pd_hold)=0.9 rise=1 td=6790n
meas tran overload_trig_end when v(trig)=0.9 fall=last
meas tran overload_busy_end when v(busy)=0.9 fall=last
meas tran overload_p_end find v(hold_p) at=8790n
meas tran overload_n_end find v(hold_n) at=8790n
meas tran overload_busy_last find v(busy) at=8790n
let trig_us = (overload_trig_end - 6795.5n)*1e6
let idle_us = (overload_busy_end - 6795.5n)*1e6
let overload_returned = (overload_hold_rise gt overload_trig_rise)*(overload_busy_last lt 0.9)*(abs(overload_p_end - overload_p_base) lt 10m)*(abs(overload_n_end - overload_n_base) lt 10m)
print vq_dip_mv ref_excursion_mv sig_top_v trig_us idle_us overload_returned
.endc
.end
