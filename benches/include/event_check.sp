* one event from start: a single hold, the held peak against the shaper's own peak
* of the same event within 5% or 1 mV, and both hold nodes back within 10 mV
let stop = start + 500n
let in_event = (later gt start)*(later lt stop)
let holds = floor(mean(hold_rising*in_event)*(points - 1) + 0.5)
let hold_time = vecmin(later + (1 - hold_rising*in_event))
let hold_end = vecmin(later + (1 - hold_falling*(later gt hold_time)))
let release_time = vecmin(later + (1 - rst_rising*(later gt hold_time)))
let before = start - 5n
let peak_end = start + 150n
let held_at = hold_end - 5n
let back_at = release_time + 100n
meas tran diff_base find diff at=$&before
meas tran diff_peak max diff from=$&start to=$&peak_end
meas tran held_base find held at=$&before
meas tran p_base find v(hold_p) at=$&before
meas tran n_base find v(hold_n) at=$&before
if holds eq 1
  meas tran held_value find held at=$&held_at
  meas tran p_back find v(hold_p) at=$&back_at
  meas tran n_back find v(hold_n) at=$&back_at
else
  let held_value = held_base
  let p_back = 0
  let n_back = 0
end
let peak_mv = (diff_peak - diff_base)*1e3
let held_mv = (held_value - held_base)*1e3
let error_mv = abs(held_mv - peak_mv)
let allowed_mv = (0.05*peak_mv + 1 + abs(0.05*peak_mv - 1))/2
let returned = (abs(p_back - p_base) lt 10m)*(abs(n_back - n_base) lt 10m)
let good = (holds eq 1)*(error_mv le allowed_mv)*returned
let events_held = events_held + good
