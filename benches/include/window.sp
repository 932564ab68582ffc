* operating window, from the operating point
* The bias currents are read as the gate voltages of the blocks' input diodes.
op
let window_vq = v(xchannel.vq)
let window_sig = v(xchannel.sig)
let window_ref = v(xchannel.ref)
let window_cm = (v(xchannel.outp) + v(xchannel.outn))/2
let window_bias_csa = v(xchannel.ib_csa)
let window_bias_shaper = v(xchannel.ib_sh)
let window_supply_ma = -i(vdda_source)*1e3
print window_vq window_sig window_ref window_cm window_bias_csa window_bias_shaper window_supply_ma
if (window_vq < 0.95) or (window_vq > 1.45)
  echo Error: vq outside 0.95 to 1.45 V
end
if (window_sig < 0.3) or (window_sig > 1.0) or (window_ref < 0.3) or (window_ref > 1.0)
  echo Error: a csa baseline is outside 0.3 to 1.0 V
end
if (window_cm < 0.8) or (window_cm > 0.9)
  echo Error: shaper output common mode outside 0.80 to 0.90 V
end
if (window_bias_csa < 0.3) or (window_bias_csa > 1.2) or (window_bias_shaper < 0.3) or (window_bias_shaper > 1.2)
  echo Error: a bias diode is outside 0.3 to 1.2 V
end
if (window_supply_ma < 1.0) or (window_supply_ma > 3.0)
  echo Error: analog supply current outside 1.0 to 3.0 mA
end
