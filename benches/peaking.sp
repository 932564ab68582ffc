peaking time after the trim search

.param trim_code = 1
.param threshold_fc = 2
.param charge_fc = 10
.param charge_start = 20n

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
.include benches/include/static.sp
.include benches/include/charge.sp
vrst pd_rst_board 0 {vddd}
vhold pd_hold_board 0 0

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source)
.include benches/include/window.sp
.include benches/include/trim_search.sp

tran 0.2n 170n
let diff = v(xchannel.outp) - v(xchannel.outn)
meas tran peak_time max_at diff from=20n to=170n
let tpeak_ns = (peak_time - 26n)*1e9
let margin_low_ns = tpeak_ns - 42.5
let margin_high_ns = 57.5 - tpeak_ns
meas tran peak_value max diff from=20n to=170n
meas tran base_value find diff at=18n
let shaper_gain_mv_fc = (peak_value - base_value)*1e3/10
print tpeak_ns margin_low_ns margin_high_ns shaper_gain_mv_fc
.endc
.end
