equivalent noise charge at 10 pF and 50 ns

.option sparse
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
* reference for the noise analysis, no current
inoise strip 0 dc 0 ac 1

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source)
.include benches/include/window.sp
.include benches/include/trim_search.sp

* peak per fC from a 10 fC transient at the chosen code
tran 0.2n 170n
let diff = v(xchannel.outp) - v(xchannel.outn)
meas tran base find diff at=18n
meas tran peak max diff from=20n to=170n
let peak_mv_fc = (peak - base)*1e3/10
print peak_mv_fc

* output noise of outp - outn; the post script integrates it
reset
noise v(xchannel.outp, xchannel.outn) inoise dec 20 1k 1g
setplot previous
write enc_noise.raw onoise_spectrum
.endc
.end
