event during reset: 100 fC, then 10 fC while the detector tracks back, then 10 fC

* trim_code comes from the channel's own search, run before this deck by goplex/chain.py
.param trim_code = 1
.param threshold_fc = 1
.param first_event = 3595.5n

.include benches/include/channel.sp
.include benches/include/clock.sp
.include benches/include/controller.sp
vdda_source vdda_board 0 {vdd}
vddd_source vddd_board 0 {vddd}
vreset rst_board 0 pwl(0 0 100n 0 101n {vddd})

* the second event lands about 20 ns after the hold of the first ends
.param unit_current = {1e-15/11n}
.param during = {first_event+390n}
.param after = {first_event+1400n}
idet100 strip 0 pwl(0 0 {first_event} 0 {first_event+1n} {100*unit_current} {first_event+11n} {100*unit_current} {first_event+12n} 0)
idet_during strip 0 pwl(0 0 {during} 0 {during+1n} {10*unit_current} {during+11n} {10*unit_current} {during+12n} 0)
idet_after strip 0 pwl(0 0 {after} 0 {after+1n} {10*unit_current} {after+11n} {10*unit_current} {after+12n} 0)

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(busy)
tran 0.2n 5700n
.include benches/include/event_vectors.sp

set window_at = 3590n
set drift_at = 3390n
.include benches/include/event_window.sp

* the reset phase that the second event met, from the first event's hold
let hold_high_first = (v(pd_hold) gt 0.9)*(time lt 3595.5n + 650n)
let first_hold_end = vecmax(hold_high_first*time)
let during_ns = (3595.5n + 390n - first_hold_end)*1e9

* only the last event is judged: nothing of the first two may be left on the hold nodes
let events_held = 0
let start = 3595.5n + 1400n
.include benches/include/event_check.sp
echo last event: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
let next_held = events_held
print during_ns next_held
.endc
.end
