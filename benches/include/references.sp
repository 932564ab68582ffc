* vcm and vth from the board through 10 kohm each, referred to board ground
* the benches set .param threshold_fc; threshold_sweep ramps vth over 2 us when a bench asks for it

.param threshold_sweep = 0
vcm_board vcm_board 0 0.85
rcm vcm_board vcm 10k
* a bench that changes the threshold mid-run sets threshold_later_fc and threshold_change_at after this file
.param threshold_later_fc = {threshold_fc}
.param threshold_change_at = 1
* gain_mv_fc is the shaper's gain at the corner where a bench has measured it, otherwise the nominal 10 mV/fC
.param gain_mv_fc = 10
vth_board vth_set 0 pwl(0 {0.85 + 1m*gain_mv_fc*threshold_fc} {threshold_change_at} {0.85 + 1m*gain_mv_fc*threshold_fc} {threshold_change_at + 20n} {0.85 + 1m*gain_mv_fc*threshold_later_fc})
vth_sweep vth_board vth_set pwl(0 {-threshold_sweep} 2u {threshold_sweep})
rth vth_board vth 10k
