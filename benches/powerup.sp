whole channel powered up from all nodes at zero, then the controller's start-up sequence and four events

* trim_code, dummy_code and gain_mv_fc come from the channel's own search, and ramp from goplex/chain.py,
* which runs this deck once for each ramp of the start-up bench
.param trim_code = 1
.param dummy_code = 0
.param gain_mv_fc = 10
.param threshold_fc = 1
.param ramp = 1e-6

* The board clock starts when the supply ramp ends, as an oscillator on the same board supply would.
* Until then rst_n holds the controller in its reset, which sets csa_rst and pd_rst high and fb_fast low.
* rst_n rises 0.5 us after the ramp; the controller then holds csa_rst for 20 cycles and fb_fast for 60.
* The first event comes 8 ns after a rising clock edge, about 0.31 us after fb_fast falls.
.param release_at = {ramp + 500n}
.param first_event = {ramp + 2795.5n}
.param spacing = 525n
.param stop_at = {first_event + 4*spacing}
.csparam ramp = {ramp}
.csparam first_event = {first_event}
.csparam spacing = {spacing}
.csparam stop_at = {stop_at}
.csparam gain_mv_fc = {gain_mv_fc}

.include benches/include/channel.sp
.include benches/include/controller.sp

* board clock, 1 ns edges, through 50 ohm to the controller's input bridge
* The chip-side clock buffer is left out here: its switching took four fifths of each run's time, and its
* supply current is the aggressor of the aggressor bench and runs in the chain bench.
vclock clock_board 0 pulse(0 {vddd} {ramp + 12.5n} 1n 1n 11.5n 25n)
rclock clock_board clock 50
vdda_source vdda_board 0 pwl(0 0 {ramp} {vdd})
vddd_source vddd_board 0 pwl(0 0 {ramp} {vddd})
vreset rst_board 0 pwl(0 0 {release_at} 0 {release_at + 1n} {vddd})

* 2, 10, 50 and 100 fC, 10 ns current pulses with 1 ns edges
.param unit_current = {1e-15/11n}
idet2 strip 0 pwl(0 0 {first_event} 0 {first_event+1n} {2*unit_current} {first_event+11n} {2*unit_current} {first_event+12n} 0)
idet10 strip 0 pwl(0 0 {first_event+spacing} 0 {first_event+spacing+1n} {10*unit_current} {first_event+spacing+11n} {10*unit_current} {first_event+spacing+12n} 0)
idet50 strip 0 pwl(0 0 {first_event+2*spacing} 0 {first_event+2*spacing+1n} {50*unit_current} {first_event+2*spacing+11n} {50*unit_current} {first_event+2*spacing+12n} 0)
idet100 strip 0 pwl(0 0 {first_event+3*spacing} 0 {first_event+3*spacing+1n} {100*unit_current} {first_event+3*spacing+11n} {100*unit_current} {first_event+3*spacing+12n} 0)

.control
save v(vdda) v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(hold_p) v(hold_n) v(pd_hold) v(pd_rst) v(trig) v(csa_rst) v(fb_fast)
* The step limit follows the slow ramp; after it the clock's edges and the pulses' corners set the steps.
let max_step = ramp/1000
tran 0.2n $&stop_at 0 $&max_step
.include benches/include/event_vectors.sp
let ramp_us = ramp*1e6
print ramp_us

* the controller's sequence, as the run saw it
meas tran supply_up when v(vdda)=1.709 rise=1
meas tran fast_end when v(fb_fast)=0.9 fall=last
let fast_end_us = (fast_end - supply_up)*1e6
let first_after_ns = (first_event - fast_end)*1e9
print fast_end_us first_after_ns
if (first_after_ns < 100) or (first_after_ns > 500)
  echo Error: the first event is not 0.1 to 0.5 us after fb_fast falls
end

* the csa outputs, vq and the shaper's common mode just before the first event, printed and not judged:
* a channel that did not start shows here, and in the count below
let window_time = first_event - 5n
meas tran ready_vq find v(xchannel.vq) at=$&window_time
meas tran ready_sig find v(xchannel.sig) at=$&window_time
meas tran ready_ref find v(xchannel.ref) at=$&window_time
meas tran ready_p find v(xchannel.outp) at=$&window_time
meas tran ready_n find v(xchannel.outn) at=$&window_time
let ready_cm = (ready_p + ready_n)/2
print ready_vq ready_sig ready_ref ready_cm

* four events: one hold each, the held peak against the shaper's own peak, and the release
let events_held = 0
let index = 0
foreach charge 2 10 50 100
  let start = first_event + index*spacing
.include benches/include/event_check.sp
  * a dead or unsettled channel holds its own noise within 1 mV, so a peak under half the search's gain is not an event
  let small_peak = peak_mv lt 0.5*$charge*gain_mv_fc
  let events_held = events_held - good*small_peak
  echo powerup_event_$charge: holds $&holds peak_mv $&peak_mv held_mv $&held_mv allowed_mv $&allowed_mv returned $&returned
  let index = index + 1
end
let powerup_held = events_held
print powerup_held
.endc
.end
