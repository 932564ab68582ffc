1 pC overload into the main csa, with the controller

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
idet strip 0 pwl(0 0 {first_event} 0 {first_event+1n} {1000*unit_current} {first_event+11n} {1000*unit_current} {first_event+12n} 0)

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(busy) v(xchannel.xcsa.replica_in) v(det_in)
tran 0.2n 5600n
.include benches/include/event_vectors.sp

set window_at = 3590n
set drift_at = 3390n
.include benches/include/event_window.sp

* the rail and the replica through the overload
meas tran vq_low min v(xchannel.vq) from=3595n to=5600n
meas tran ref_high max v(xchannel.ref) from=3595n to=5600n
meas tran ref_low min v(xchannel.ref) from=3595n to=5600n
meas tran sig_high max v(xchannel.sig) from=3595n to=5600n
let vq_dip_mv = (window_vq - vq_low)*1e3
let ref_excursion_mv = (ref_high - window_ref + window_ref - ref_low + abs(ref_high - window_ref - window_ref + ref_low))/2*1e3
let sig_top_v = sig_high

* no stale peak: the trigger ends, the controller goes idle, and both hold nodes are back
meas tran trig_end when v(trig)=0.9 fall=last
meas tran busy_end when v(busy)=0.9 fall=last
meas tran p_end find v(hold_p) at=5590n
meas tran n_end find v(hold_n) at=5590n
meas tran busy_last find v(busy) at=5590n
let trig_us = (trig_end - 3595.5n)*1e6
let idle_us = (busy_end - 3595.5n)*1e6
let returned = (busy_last lt 0.9)*(abs(p_end - window_p) lt 10m)*(abs(n_end - window_n) lt 10m)
print vq_dip_mv ref_excursion_mv sig_top_v trig_us idle_us returned
.endc
.end
