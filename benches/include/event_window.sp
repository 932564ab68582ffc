* operating window at window_at, with the drift of sig since drift_at
meas tran window_vq find v(xchannel.vq) at=$window_at
meas tran window_sig find v(xchannel.sig) at=$window_at
meas tran window_ref find v(xchannel.ref) at=$window_at
meas tran window_p find v(xchannel.outp) at=$window_at
meas tran window_n find v(xchannel.outn) at=$window_at
meas tran window_sig_drift find v(xchannel.sig) at=$drift_at
let window_cm = (window_p + window_n)/2
let window_drift_mv = (window_sig - window_sig_drift)*1e3
print window_vq window_sig window_ref window_cm window_drift_mv
if (window_vq < 0.95) or (window_vq > 1.45)
  echo Error: vq outside 0.95 to 1.45 V
end
if (window_sig < 0.3) or (window_sig > 1.0) or (window_ref < 0.3) or (window_ref > 1.0)
  echo Error: a csa baseline is outside 0.3 to 1.0 V
end
if (window_cm < 0.8) or (window_cm > 0.9)
  echo Error: shaper output common mode outside 0.80 to 0.90 V
end
