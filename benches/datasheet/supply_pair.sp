supply-step response of the channel

* the specification's rising step, 1.71 V to 1.81 V with a 1 ns edge
.param trim_code = 1
.param threshold_fc = 2
.param charge_fc = 10
.param charge_start = 20n
.param step_at = 400n


.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
.include benches/include/charge.sp
vdda_source vdda_board 0 pwl(0 1.71 {step_at} 1.71 {step_at+1n} 1.81)
vddd_source vddd_board 0 {vddd}
vcsa_rst csa_rst_board 0 0
vfast fb_fast_board 0 0
vrst pd_rst_board 0 {vddd}
vhold pd_hold_board 0 0

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source)
.include benches/include/window.sp
.include benches/include/trim_search.sp

tran 0.2n 900n
let diff = v(xchannel.outp) - v(xchannel.outn)
meas tran base find diff at=18n
meas tran peak max diff from=20n to=200n
let gain_mv_fc = (peak - base)*1e3/10
meas tran before find diff at=395n
let response_fc = (diff - before)*1e3/gain_mv_fc
meas tran high max response_fc from=395n to=900n
meas tran low min response_fc from=395n to=900n
meas tran sig_base find v(xchannel.sig) at=18n
meas tran sig_top max v(xchannel.sig) from=20n to=200n
meas tran ref_top max v(xchannel.ref) from=20n to=200n
meas tran ref_bottom min v(xchannel.ref) from=20n to=200n
print gain_mv_fc high low sig_base sig_top ref_top ref_bottom
wrdata supply_step.txt response_fc
.endc
.end
