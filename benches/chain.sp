whole channel with the readout controller, four events at a 1 fC threshold

* trim_code comes from the channel's own search, run before this deck by goplex/chain.py

.param trim_code = 1
.param threshold_fc = 1
.param first_event = 2595.5n
.param spacing = 700n

.include benches/include/channel.sp
.include benches/include/clock.sp
.include benches/include/controller.sp
vdda_source vdda_board 0 {vdd}
vddd_source vddd_board 0 {vddd}
vreset rst_board 0 pwl(0 0 100n 0 101n {vddd})

* the shaper's gain at this corner, from the channel's own search, so that thresholds are in fC
.param gain_mv_fc = 10

* 2, 10, 50 and 100 fC; the first arrives late in a clock cycle
.param unit_current = {1e-15/11n}
idet2 strip 0 pwl(0 0 {first_event} 0 {first_event+1n} {2*unit_current} {first_event+11n} {2*unit_current} {first_event+12n} 0)
idet10 strip 0 pwl(0 0 {first_event+spacing} 0 {first_event+spacing+1n} {10*unit_current} {first_event+spacing+11n} {10*unit_current} {first_event+spacing+12n} 0)
idet50 strip 0 pwl(0 0 {first_event+2*spacing} 0 {first_event+2*spacing+1n} {50*unit_current} {first_event+2*spacing+11n} {50*unit_current} {first_event+2*spacing+12n} 0)
idet100 strip 0 pwl(0 0 {first_event+3*spacing} 0 {first_event+3*spacing+1n} {100*unit_current} {first_event+3*spacing+11n} {100*unit_current} {first_event+3*spacing+12n} 0)

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(valid) v(csa_rst) v(fb_fast)
tran 0.2n 5400n
.include benches/include/event_vectors.sp

* operating window just before the first event
set window_at = 2590n
set drift_at = 2390n
.include benches/include/event_window.sp

* each event: one hold, the held peak against the shaper's own peak, and the release
let helds = vector(4)
let events_held = 0
let index = 0
foreach charge 2 10 50 100
  let start = 2595.5n + index*700n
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
.endc
.end
