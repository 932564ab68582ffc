whole channel with the readout controller: events, short trigger, pile-up, event during reset and overload

* trim_code and dummy_code come from the channel's own search, run before this deck by goplex/chain.py
.param trim_code = 1
.param dummy_code = 0
.param threshold_fc = 2

* event times, every one 8 ns after a rising clock edge
.param short_at = 2295.5n
.param pileup_at = 2820.5n
.param after_pileup_at = 3345.5n
.param clean_at = 3870.5n
.param first_event = 4395.5n
.param spacing = 525n
.param large_at = {first_event + 4*spacing}
.param during_at = {large_at + 390n}
.param next_at = {large_at + 950n}
.param overload_at = {large_at + 1650n}
.param stop_at = {overload_at + 1505n}
.csparam short_at = {short_at}
.csparam pileup_at = {pileup_at}
.csparam after_pileup_at = {after_pileup_at}
.csparam clean_at = {clean_at}
.csparam first_event = {first_event}
.csparam spacing = {spacing}
.csparam large_at = {large_at}
.csparam during_at = {during_at}
.csparam next_at = {next_at}
.csparam overload_at = {overload_at}
.csparam stop_at = {stop_at}

.include benches/include/channel.sp
* the clock runs from the start, its rising edges at 12.5 ns plus whole periods
.param clock_start = 12.5n
.include benches/include/clock.sp
.include benches/include/controller.sp
vdda_source vdda_board 0 {vdd}
vddd_source vddd_board 0 {vddd}
vreset rst_board 0 pwl(0 0 37n 0 38n {vddd})

* the shaper's gain at this corner, from the channel's own search, so that thresholds are in fC
.param gain_mv_fc = 10

* 2 fC threshold for the short triggers and the pile-up, 1 fC from the four events on
.param threshold_later_fc = 1
.param threshold_change_at = {first_event - 150n}

* short trigger: 2.5 fC at 2 fC, above threshold for less than the synchronizer's delay
* pile-up: 2.5 fC, then 10 fC 90 ns later, before the hold; the short trigger again after it
* a clean 10 fC event, whose valid must come without pileup
* 2, 10, 50 and 100 fC
* 100 fC again, 10 fC while the detector tracks back from it, then 10 fC judged
* overload: 1 pC
.param unit_current = {1e-15/11n}
idet_short strip 0 pwl(0 0 {short_at} 0 {short_at+1n} {2.5*unit_current} {short_at+11n} {2.5*unit_current} {short_at+12n} 0)
idet_pileup strip 0 pwl(0 0 {pileup_at} 0 {pileup_at+1n} {2.5*unit_current} {pileup_at+11n} {2.5*unit_current} {pileup_at+12n} 0)
idet_second strip 0 pwl(0 0 {pileup_at+90n} 0 {pileup_at+91n} {10*unit_current} {pileup_at+101n} {10*unit_current} {pileup_at+102n} 0)
idet_after strip 0 pwl(0 0 {after_pileup_at} 0 {after_pileup_at+1n} {2.5*unit_current} {after_pileup_at+11n} {2.5*unit_current} {after_pileup_at+12n} 0)
idet_clean strip 0 pwl(0 0 {clean_at} 0 {clean_at+1n} {10*unit_current} {clean_at+11n} {10*unit_current} {clean_at+12n} 0)
idet2 strip 0 pwl(0 0 {first_event} 0 {first_event+1n} {2*unit_current} {first_event+11n} {2*unit_current} {first_event+12n} 0)
idet10 strip 0 pwl(0 0 {first_event+spacing} 0 {first_event+spacing+1n} {10*unit_current} {first_event+spacing+11n} {10*unit_current} {first_event+spacing+12n} 0)
idet50 strip 0 pwl(0 0 {first_event+2*spacing} 0 {first_event+2*spacing+1n} {50*unit_current} {first_event+2*spacing+11n} {50*unit_current} {first_event+2*spacing+12n} 0)
idet100 strip 0 pwl(0 0 {first_event+3*spacing} 0 {first_event+3*spacing+1n} {100*unit_current} {first_event+3*spacing+11n} {100*unit_current} {first_event+3*spacing+12n} 0)
idet_large strip 0 pwl(0 0 {large_at} 0 {large_at+1n} {100*unit_current} {large_at+11n} {100*unit_current} {large_at+12n} 0)
idet_during strip 0 pwl(0 0 {during_at} 0 {during_at+1n} {10*unit_current} {during_at+11n} {10*unit_current} {during_at+12n} 0)
idet_next strip 0 pwl(0 0 {next_at} 0 {next_at+1n} {10*unit_current} {next_at+11n} {10*unit_current} {next_at+12n} 0)
idet_overload strip 0 pwl(0 0 {overload_at} 0 {overload_at+1n} {1000*unit_current} {overload_at+11n} {1000*unit_current} {overload_at+12n} 0)

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(valid) v(pileup) v(busy) v(csa_rst) v(fb_fast)
tran 0.2n $&stop_at
.include benches/include/event_vectors.sp

* start-up sequence, then the operating window just before the first event
meas tran fast_end when v(fb_fast)=0.9 fall=last
let fast_end_ns = fast_end*1e9
let first_after_ns = (short_at - fast_end)*1e9
print fast_end_ns first_after_ns
if first_after_ns < 100
  echo Error: the first event comes less than 100 ns after the start-up sequence
end
let window_time = short_at - 5n
let drift_time = short_at - 205n
set window_at = "$&window_time"
set drift_at = "$&drift_time"
.include benches/include/event_window.sp

* short trigger from idle: how long trig stays high, then the event check
let trig_high = v(trig) gt 0.9
let trig_rising = trig_high[1,points-1]*(1 - trig_high[0,points-2])
let trig_falling = (1 - trig_high[1,points-1])*trig_high[0,points-2]
let short_rise = vecmin(later + (1 - trig_rising*(later gt short_at - 5n)))
let short_fall = vecmin(later + (1 - trig_falling*(later gt short_rise)))
let trig_ns = (short_fall - short_rise)*1e9
let events_held = 0
let start = short_at
.include benches/include/event_check.sp
echo short event: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let short_held = events_held
print trig_ns short_held

* pile-up: the second raw edge must come after the first has fallen and before the hold
let pileup_rise = vecmin(later + (1 - trig_rising*(later gt pileup_at - 5n)))
let first_fall = vecmin(later + (1 - trig_falling*(later gt pileup_rise)))
let second_rise = vecmin(later + (1 - trig_rising*(later gt first_fall)))
let hold_rise = vecmin(later + (1 - hold_rising*(later gt pileup_at)))
if (second_rise ge hold_rise) or (second_rise ge after_pileup_at)
  echo Error: the second pulse does not fall between the first trigger and the hold
end
let edge_gap_ns = (second_rise - first_fall)*1e9
let hold_gap_ns = (hold_rise - second_rise)*1e9

* pileup at the middle of the corrupted event's valid, and of the clean event's
let valid_high = v(valid) gt 0.9
let valid_rising = valid_high[1,points-1]*(1 - valid_high[0,points-2])
let valid_falling = (1 - valid_high[1,points-1])*valid_high[0,points-2]
let valid_first_rise = vecmin(later + (1 - valid_rising*(later gt pileup_at)))
let valid_first_fall = vecmin(later + (1 - valid_falling*(later gt valid_first_rise)))
let first_middle = (valid_first_rise + valid_first_fall)/2
let valid_clean_rise = vecmin(later + (1 - valid_rising*(later gt clean_at)))
let valid_clean_fall = vecmin(later + (1 - valid_falling*(later gt valid_clean_rise)))
let clean_middle = (valid_clean_rise + valid_clean_fall)/2
if (valid_first_fall ge after_pileup_at) or (valid_clean_fall ge first_event)
  echo Error: a pile-up event has no valid strobe
end
meas tran pileup_first find v(pileup) at=$&first_middle
meas tran pileup_clean find v(pileup) at=$&clean_middle
let pileup_flagged = (pileup_first gt 0.9)*(pileup_clean lt 0.9)
print edge_gap_ns hold_gap_ns pileup_flagged

* the short trigger again, right after the pile-up event; printed, no row holds it
* It rides on the shaper's undershoot after the pile-up, so trig may not fire at all, and
* the time over threshold is taken from the vectors to give 0 rather than a failed measure.
let next_trig_rise = vecmin(later + (1 - trig_rising*(later gt after_pileup_at - 5n)*(later lt clean_at)))
let next_trig_fall = vecmin(later + (1 - trig_falling*(later gt next_trig_rise)))
let next_fired = next_trig_rise lt clean_at
let next_trig_ns = next_fired*(next_trig_fall - next_trig_rise)*1e9
let next_base_time = after_pileup_at - 5n
meas tran next_diff_base find diff at=$&next_base_time
let next_base_mv = next_diff_base*1e3
let events_held = 0
let start = after_pileup_at
.include benches/include/event_check.sp
echo event after the pile-up: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let after_pileup_held = events_held
print next_fired next_trig_ns next_base_mv after_pileup_held

* four events: one hold each, the held peak against the shaper's own peak, and the release
let helds = vector(4)
let events_held = 0
let index = 0
foreach charge 2 10 50 100
  let start = first_event + index*spacing
.include benches/include/event_check.sp
  let helds[index] = held_mv
  echo event_$charge: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
  echo held_mv_$charge = $&held_mv
  let index = index + 1
end

* held-peak gain, least squares over the four events
compose charges values 2 10 50 100
let gain_mv_fc = mean((charges - mean(charges))*(helds - mean(helds)))/mean((charges - mean(charges))^2)
print events_held gain_mv_fc

* event during reset: the reset phase that the 10 fC met, from the 100 fC event's hold
* only the last of the three is judged: nothing of the first two may be left on the hold nodes
let hold_high_large = (v(pd_hold) gt 0.9)*(time gt large_at)*(time lt during_at)
let large_hold_end = vecmax(hold_high_large*time)
let during_ns = (during_at - large_hold_end)*1e9
let events_held = 0
let start = next_at
.include benches/include/event_check.sp
echo event after the reset: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let next_held = events_held
print during_ns next_held

* overload: the rail and the replica through it, then a hold and no stale peak 1.5 us after the charge
let overload_before = overload_at - 5n
let overload_end = stop_at - 10n
meas tran overload_p_base find v(hold_p) at=$&overload_before
meas tran overload_n_base find v(hold_n) at=$&overload_before
meas tran overload_vq_base find v(xchannel.vq) at=$&overload_before
meas tran overload_ref_base find v(xchannel.ref) at=$&overload_before
meas tran overload_vq_low min v(xchannel.vq) from=$&overload_at to=$&stop_at
meas tran overload_ref_high max v(xchannel.ref) from=$&overload_at to=$&stop_at
meas tran overload_ref_low min v(xchannel.ref) from=$&overload_at to=$&stop_at
meas tran overload_sig_high max v(xchannel.sig) from=$&overload_at to=$&stop_at
let vq_dip_mv = (overload_vq_base - overload_vq_low)*1e3
let ref_excursion_mv = max_of(overload_ref_high - overload_ref_base, overload_ref_base - overload_ref_low)*1e3
let sig_top_v = overload_sig_high
let busy_high = v(busy) gt 0.9
let busy_falling = (1 - busy_high[1,points-1])*busy_high[0,points-2]
let overload_trig_rise = vecmin(later + (1 - trig_rising*(later gt overload_before)))
let overload_hold_rise = vecmin(later + (1 - hold_rising*(later gt overload_before)))
let overload_trig_end = vecmax(later*trig_falling*(later gt overload_before))
let overload_busy_end = vecmax(later*busy_falling*(later gt overload_before))
meas tran overload_p_end find v(hold_p) at=$&overload_end
meas tran overload_n_end find v(hold_n) at=$&overload_end
meas tran overload_busy_last find v(busy) at=$&overload_end
let trig_us = (overload_trig_end - overload_at)*1e6
let idle_us = (overload_busy_end - overload_at)*1e6
let overload_returned = (overload_hold_rise gt overload_trig_rise)*(overload_hold_rise lt stop_at)*(overload_busy_last lt 0.9)*(abs(overload_p_end - overload_p_base) lt 10m)*(abs(overload_n_end - overload_n_base) lt 10m)
print vq_dip_mv ref_excursion_mv sig_top_v trig_us idle_us overload_returned
.endc
.end
