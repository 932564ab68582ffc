pile-up and the event after it, with the readout controller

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

* pile-up at 2595.5 ns: 2.5 fC at 2 fC, then 10 fC 90 ns later, before the hold
* the same short trigger at 3295.5 ns, the event after the pile-up
* a clean 10 fC event at 3995.5 ns, whose valid must come without pileup
.param unit_current = {1e-15/11n}
idet_first strip 0 pwl(0 0 2595.5n 0 2596.5n {2.5*unit_current} 2606.5n {2.5*unit_current} 2607.5n 0)
idet_second strip 0 pwl(0 0 2685.5n 0 2686.5n {10*unit_current} 2696.5n {10*unit_current} 2697.5n 0)
idet_next strip 0 pwl(0 0 3295.5n 0 3296.5n {2.5*unit_current} 3306.5n {2.5*unit_current} 3307.5n 0)
idet_clean strip 0 pwl(0 0 3995.5n 0 3996.5n {10*unit_current} 4006.5n {10*unit_current} 4007.5n 0)

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(valid) v(pileup) v(busy)
tran 0.2n 4700n
.include benches/include/event_vectors.sp

set window_at = 2590n
set drift_at = 2390n
.include benches/include/event_window.sp

* pile-up: the second raw edge must come after the first has fallen and before the hold
meas tran first_fall when v(trig)=0.9 fall=1 td=2590n
meas tran second_rise when v(trig)=0.9 rise=2 td=2590n
meas tran hold_rise when v(pd_hold)=0.9 rise=1 td=2590n
if (second_rise le first_fall) or (second_rise ge hold_rise)
  echo Error: the second pulse does not fall between the first trigger and the hold
end
let edge_gap_ns = (second_rise - first_fall)*1e9
let hold_gap_ns = (hold_rise - second_rise)*1e9

* pileup at the middle of the corrupted event's valid, and of the next event's
meas tran valid_first_rise when v(valid)=0.9 rise=1 td=2590n
meas tran valid_first_fall when v(valid)=0.9 fall=1 td=2590n
let first_middle = (valid_first_rise + valid_first_fall)/2
meas tran pileup_first find v(pileup) at=$&first_middle
meas tran valid_next_rise when v(valid)=0.9 rise=1 td=3990n
meas tran valid_next_fall when v(valid)=0.9 fall=1 td=3990n
let next_middle = (valid_next_rise + valid_next_fall)/2
meas tran pileup_next find v(pileup) at=$&next_middle
let pileup_flagged = (pileup_first gt 0.9)*(pileup_next lt 0.9)
print edge_gap_ns hold_gap_ns pileup_flagged

* the short trigger again, right after the pile-up event; printed, no row holds it
* It rides on the shaper's undershoot after the pile-up, so trig may not fire at all, and
* the time over threshold is taken from the vectors to give 0 rather than a failed measure.
let trig_high = v(trig) gt 0.9
let trig_rising = trig_high[1,points-1]*(1 - trig_high[0,points-2])
let trig_falling = (1 - trig_high[1,points-1])*trig_high[0,points-2]
let next_trig_rise = vecmin(later + (1 - trig_rising*(later gt 3290n)*(later lt 3990n)))
let next_trig_fall = vecmin(later + (1 - trig_falling*(later gt next_trig_rise)))
let next_fired = next_trig_rise lt 3990n
let next_trig_ns = next_fired*(next_trig_fall - next_trig_rise)*1e9
meas tran next_diff_base find diff at=3290n
let next_base_mv = next_diff_base*1e3
let events_held = 0
let start = 3295.5n
.include benches/include/event_check.sp
echo event after the pile-up: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let after_pileup_held = events_held
print next_fired next_trig_ns next_base_mv after_pileup_held

.endc
.end
