pile-up: a second pulse between the first trigger and the hold

* trim_code comes from the channel's own search, run before this deck by goplex/chain.py
.param trim_code = 1
.param threshold_fc = 2
.param first_event = 3595.5n
.param second_event = {first_event+75n}
.param clean_event = {first_event+700n}

.include benches/include/channel.sp
.include benches/include/clock.sp
.include benches/include/controller.sp
vdda_source vdda_board 0 {vdd}
vddd_source vddd_board 0 {vddd}
vreset rst_board 0 pwl(0 0 100n 0 101n {vddd})

* 2.5 fC, short above threshold, then 10 fC before the hold, then a clean 10 fC event
.param unit_current = {1e-15/11n}
idet_first strip 0 pwl(0 0 {first_event} 0 {first_event+1n} {2.5*unit_current} {first_event+11n} {2.5*unit_current} {first_event+12n} 0)
idet_second strip 0 pwl(0 0 {second_event} 0 {second_event+1n} {10*unit_current} {second_event+11n} {10*unit_current} {second_event+12n} 0)
idet_clean strip 0 pwl(0 0 {clean_event} 0 {clean_event+1n} {10*unit_current} {clean_event+11n} {10*unit_current} {clean_event+12n} 0)

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(valid) v(pileup)
tran 0.2n 5000n
.include benches/include/event_vectors.sp

set window_at = 3590n
set drift_at = 3390n
.include benches/include/event_window.sp

* the second raw edge must come after the first has fallen and before the hold
meas tran first_fall when v(trig)=0.9 fall=1 td=3590n
meas tran second_rise when v(trig)=0.9 rise=2 td=3590n
meas tran hold_rise when v(pd_hold)=0.9 rise=1 td=3590n
if (second_rise le first_fall) or (second_rise ge hold_rise)
  echo Error: the second pulse does not fall between the first trigger and the hold
end

* pileup sampled at the middle of each valid strobe
meas tran valid_first_rise when v(valid)=0.9 rise=1 td=3590n
meas tran valid_first_fall when v(valid)=0.9 fall=1 td=3590n
let first_middle = (valid_first_rise + valid_first_fall)/2
meas tran pileup_first find v(pileup) at=$&first_middle
meas tran valid_clean_rise when v(valid)=0.9 rise=1 td=4290n
meas tran valid_clean_fall when v(valid)=0.9 fall=1 td=4290n
let clean_middle = (valid_clean_rise + valid_clean_fall)/2
meas tran pileup_clean find v(pileup) at=$&clean_middle

* flagged: pileup with the corrupted event's valid and not with the next clean one
let flagged = (pileup_first gt 0.9)*(pileup_clean lt 0.9)
let edge_gap_ns = (second_rise - first_fall)*1e9
let hold_gap_ns = (hold_rise - second_rise)*1e9

* the clean event is still held right
let events_held = 0
let start = 3595.5n + 700n
.include benches/include/event_check.sp
echo clean event: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let clean_held = events_held
print edge_gap_ns hold_gap_ns flagged clean_held
.endc
.end
