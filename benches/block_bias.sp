bias block bench
.include blocks/bias.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
vprobe_csa ib_csa load_csa 0
vprobe_rail ib_rail load_rail 0
vprobe_fb load_fb ifb 0
vprobe_fast load_fast ifb_fast 0
xdut ib_csa ib_rail ib_sh ib_pd ib_disc ifb ifb_fast vdd 0 bias

* block-side terminations
xload_csa load_csa load_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_rail load_rail load_rail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_disc ib_disc ib_disc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fb load_fb load_fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_fast load_fast load_fast vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
tran 2n 10u uic
meas tran i_csa_ua find i(vprobe_csa) at=10u
meas tran i_rail_ua find i(vprobe_rail) at=10u
meas tran i_fb_na find i(vprobe_fb) at=10u
meas tran i_fast_ua find i(vprobe_fast) at=10u
meas tran i_supply_ua find i(vsupply) at=10u
let csa_ua = i_csa_ua*1e6
let rail_ua = i_rail_ua*1e6
let fb_na = i_fb_na*1e9
let fast_ua = i_fast_ua*1e6
let supply_ua = -i_supply_ua*1e6
print csa_ua rail_ua fb_na fast_ua supply_ua

* a dead bias prints its near-zero current, which the start-up row fails, and has no settling time
if csa_ua > 1
  let ramp_end = 1u
  meas tran t_settle when i(vprobe_csa)={0.99*i_csa_ua} rise=1
  let settle_us = (t_settle - ramp_end)*1e6
  print settle_us
end
.endc
.end
