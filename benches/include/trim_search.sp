* trim search on short transients: the code whose peak lies nearest 50 ns after the
* midpoint of a 10 fC pulse; leaves trim_code set and prints it with that code's gain
* a bench may set search_start and search_stop first (defaults 20 ns and 170 ns)
if $?search_start = 0
  set search_start = 20n
end
if $?search_stop = 0
  set search_stop = 170n
end
alterparam charge_fc = 10
alterparam charge_start = $search_start
set best_code = 1
set best_error = 1
set best_gain = 0
foreach code 0 1 2 3
  alterparam trim_code = $code
  reset
  tran 0.2n $search_stop
  let search_diff = v(xchannel.outp) - v(xchannel.outn)
  meas tran search_peak_time max_at search_diff from=$search_start to=$search_stop
  meas tran search_peak max search_diff from=$search_start to=$search_stop
  meas tran search_base find search_diff at=$search_start
  let search_gain = (search_peak - search_base)*1e3/10
  let search_error = abs(search_peak_time - $search_start - 56n)
  if search_error < $best_error
    set best_code = $code
    set best_error = "$&search_error"
    set best_gain = "$&search_gain"
  end
end
alterparam trim_code = $best_code
reset
let trim_code = $best_code
let trim_gain_mv_fc = $best_gain
print trim_code trim_gain_mv_fc
