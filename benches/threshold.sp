discriminator threshold at the shaper baseline

.param trim_code = 1
.param threshold_fc = 0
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
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source) v(vth) v(vcm) v(trig)
.include benches/include/window.sp
.include benches/include/trim_search.sp

* reference pulse
tran 0.2n 170n
let diff = v(xchannel.outp) - v(xchannel.outn)
meas tran base find diff at=18n
meas tran peak max diff from=20n to=170n
let gain_mv_fc = (peak - base)*1e3/10
set gain_value = "$&gain_mv_fc"

* trip point from a slow ramp of the threshold, 50 mV/us up from 50 mV below the baseline
* A dc sweep through the comparator's latch needed gmin stepping at every point.
alterparam threshold_sweep = 50m
reset
tran 1n 2u
let threshold_v = v(vth) - v(vcm)
meas tran trip find threshold_v when v(trig)=0.9 fall=1
let trip_mv = trip*1e3
let gain_mv_fc = $gain_value
let threshold_fc = trip_mv/gain_mv_fc
print gain_mv_fc trip_mv threshold_fc
.endc
.end
