short trigger: 2.5 fC at a 2 fC threshold, above threshold for less than the synchronizer's delay

* trim_code comes from the channel's own search, run before this deck by goplex/chain.py
.param trim_code = 1
.param threshold_fc = 2
.param first_event = 3595.5n

.include benches/include/channel.sp
.include benches/include/clock.sp
.include benches/include/controller.sp
vdda_source vdda_board 0 {vdd}
vddd_source vddd_board 0 {vddd}
vreset rst_board 0 pwl(0 0 100n 0 101n {vddd})

.param unit_current = {1e-15/11n}
idet strip 0 pwl(0 0 {first_event} 0 {first_event+1n} {2.5*unit_current} {first_event+11n} {2.5*unit_current} {first_event+12n} 0)

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig)
tran 0.2n 4400n
.include benches/include/event_vectors.sp

set window_at = 3590n
set drift_at = 3390n
.include benches/include/event_window.sp

* the trigger's length, then the event check
meas tran trig_rise when v(trig)=0.9 rise=1 td=3590n
meas tran trig_fall when v(trig)=0.9 fall=1 td=3590n
let trig_ns = (trig_fall - trig_rise)*1e9
let events_held = 0
let start = 3595.5n
.include benches/include/event_check.sp
echo event: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
print trig_ns events_held
.endc
.end
