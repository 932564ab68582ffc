disturbance of the csa pair alone from a 100 mV supply step with 1 ns edges

.param charge_fc = 10
.param charge_start = 12.8u

.include benches/include/dummy_code.sp
xpair det_in det_ref sig ref vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib ifb ifb_fast vdd 0 csa_pair
* the control section sets the specification's step levels, which hold whatever the corner
vdd_source vdd 0 pwl(0 {vdd} 12u {vdd})

* quiet rail stand-in
* The level follows a pfet at the input's current density, so each input idles near 0.32 V as with the rail.
* The network fits the rail's output impedance at tt (192 ohm at 1 kHz, 361 ohm at 100 kHz, a 5.8 kohm peak
* near 1 MHz, then its 50 pF). The correction stands for the rail's slow loop: it holds the dc level and is
* frozen over the transient.
vtarget target 0 0.32
ilevel 0 level 5u
xlevel target target level level sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
bsource rail 0 v = v(level) + v(correction)
vsense rail rail_sense 0
rrail rail_sense rail_middle 200
lrail rail_middle vq 0.5m
rdamp rail_middle vq 6k
bcorrection correction_raw 0 v = 200*i(vsense)
rcorrection correction_raw correction 1meg
ccorrection correction 0 1n
xdecouple0 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple1 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple2 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple3 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple4 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple5 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple6 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple7 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* detector: 10 pF to det_ref through 50 ohm, det_ref back to the detector ground on its own pin
cstrip strip det_ref 10p
rstrip strip det_in 50
ldet_ref det_ref det_ref_bond 2n
rdet_ref det_ref_bond 0 0.2
idet strip 0 pwl(0 0 {charge_start} 0 {charge_start+1n} {charge_fc*1e-15/11n} {charge_start+11n} {charge_fc*1e-15/11n} {charge_start+12n} 0)

* shaper inputs: its 1 pF input capacitor into a virtual ground, and the wire to it
xshaper_sig sig virtual sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xshaper_ref ref virtual sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vvirtual virtual 0 0.6
cwire_sig sig 0 40f
cwire_ref ref 0 40f

* bias currents from mirror outputs as the bias block builds them, on the stepped supply
iref_p core_left 0 10u
iref_cas pcas 0 10u
iref_n vdd nbias 10u
xp_diode core_left core_left vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_cas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_csa a_csa core_left vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc_csa ib pcas a_csa vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_fast ifb_fast nbias 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.22 as=1.22 pd=8.98 ps=8.98
xn_fb_1 ifb nbias fb_1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn_fb_2 fb_1 nbias fb_2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn_fb_3 fb_2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* start-up phases through logic buffers on their own supply: reset to 1 us, raised feedback current to 1.5 us
vddd vddd 0 {vddd}
vcsa_rst csa_rst_board 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
vfast fb_fast_board 0 pwl(0 0 1u 0 1.001u {vddd} 1.5u {vddd} 1.501u 0)
xcsa_rst_buffer csa_rst_board 0 0 vddd vddd csa_rst sky130_fd_sc_hd__buf_2
xfast_buffer fb_fast_board 0 0 vddd vddd fb_fast sky130_fd_sc_hd__buf_2

.control
define max_of(a, b) (a + b + abs(a - b))/2
save v(sig) v(ref) v(vq) v(det_in) v(xpair.replica_in)

* 1.71 V rising to 1.81 V, then 1.89 V falling to 1.79 V, at 12 us
* The same run without the step is taken away, so only the step's own charge remains. At the slow hot
* corner the common mode still settles after the start-up phases, and the dummy's mismatch at the cap
* corners would turn that drift into a differential one.
foreach level 1.71 1.89
  if $level < 1.8
    set final = 1.81
  else
    set final = 1.79
  end
  alter @vdd_source[pwl] = [ 0 $level 12u $level 12.001u $final ]
  tran 1n 13.1u 0 1n
  linearize v(sig) v(ref) v(vq) v(det_in) v(xpair.replica_in)
  set stepped = $curplot

  alter @vdd_source[pwl] = [ 0 $level 13.1u $level ]
  tran 1n 13.1u 0 1n
  linearize v(sig) v(ref) v(vq) v(det_in) v(xpair.replica_in)
  let diff = v(sig) - v(ref)

  * operating window before the step
  meas tran vq_op find v(vq) at=11.9u
  meas tran main_op find v(det_in) at=11.9u
  meas tran replica_op find v(xpair.replica_in) at=11.9u
  meas tran sig_op find v(sig) at=11.9u
  meas tran ref_op find v(ref) at=11.9u
  if (vq_op < 0.95) | (vq_op > 1.45)
    echo Error: vq outside 0.95 to 1.45 V
  end
  if (main_op < 0.12) | (main_op > 0.3) | (replica_op < 0.12) | (replica_op > 0.3)
    echo Error: a csa input outside 0.12 to 0.3 V
  end
  if (sig_op < 0.45) | (sig_op > 0.8) | (ref_op < 0.45) | (ref_op > 0.8)
    echo Error: a csa output outside 0.45 to 0.8 V
  end

  * reference gain from the 10 fC pulse at 12.8 us, and the drift that the difference removes
  meas tran base find diff at=12.798u
  meas tran peak max diff from=12.8u to=13.1u
  meas tran drift_start find diff at=11.5u
  meas tran drift_end find diff at=11.998u
  let gain_mv_fc = (peak - base)*1e3/10
  let drift_fc = (drift_end - drift_start)*1e3/gain_mv_fc

  * excursions in the 600 ns after the step
  let change = ({$stepped}.v(sig) - {$stepped}.v(ref)) - (v(sig) - v(ref))
  let vq_change = {$stepped}.v(vq) - v(vq)
  let main_change = {$stepped}.v(det_in) - v(det_in)
  let replica_change = {$stepped}.v(xpair.replica_in) - v(xpair.replica_in)
  meas tran change_high max change from=11.998u to=12.6u
  meas tran change_low min change from=11.998u to=12.6u
  meas tran vq_high max vq_change from=11.998u to=12.6u
  meas tran vq_low min vq_change from=11.998u to=12.6u
  meas tran main_high max main_change from=11.998u to=12.6u
  meas tran main_low min main_change from=11.998u to=12.6u
  meas tran replica_high max replica_change from=11.998u to=12.6u
  meas tran replica_low min replica_change from=11.998u to=12.6u
  let excursion_mv = max_of(change_high, -change_low)*1e3
  let dist_fc = excursion_mv/gain_mv_fc
  let vq_mv = max_of(vq_high, -vq_low)*1e3
  let main_input_mv = max_of(main_high, -main_low)*1e3
  let replica_input_mv = max_of(replica_high, -replica_low)*1e3
  echo step from $level V
  print vq_op main_op replica_op sig_op ref_op
  print gain_mv_fc dist_fc drift_fc vq_mv main_input_mv replica_input_mv
end
.endc
.end
