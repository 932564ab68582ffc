channel power at idle

.param trim_code = 1
.param threshold_fc = 2

.include benches/include/channel.sp
.include benches/include/dummy_code.sp
.include benches/include/buffers.sp
.include benches/include/static.sp
vrst pd_rst_board 0 {vddd}
vhold pd_hold_board 0 0

.control
save v(xchannel.outp) v(xchannel.outn) v(xchannel.vq) v(xchannel.sig) v(xchannel.ref) v(xchannel.ib_csa) v(xchannel.ib_sh) i(vdda_source) v(vdda_board)
.include benches/include/window.sp

* idle current from a transient, averaged after the first 100 ns
tran 0.5n 300n
meas tran supply_current avg i(vdda_source) from=100n to=300n
meas tran supply_voltage avg v(vdda_board) from=100n to=300n
let supply_ma = -supply_current*1e3
let power_mw = -supply_current*supply_voltage*1e3
print supply_ma power_mw
.endc
.end
