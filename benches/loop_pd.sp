peak detector loop gain while tracking, tian's method

.include blocks/pdet.spice

.param vi_on=1 ii_on=0 sign=-1 pull=1u

* supply, bias and references as in the channel
vdd vdd 0 {vdd}
xbias_block ib_csa ib_rail ib_sh ib ib_disc ifb ifb_fast vdd 0 bias
cwire_ib ib 0 60f
vcm_board vcm_src 0 0.85
rcm vcm_src vcm 10k
cwire_vcm vcm 0 80f

* the csa pair and shaper at their baseline drive the detector, which tracks
xrail vq csa_rst ib_rail vdd 0 rail
.include benches/include/dummy_code.sp
.include benches/include/dummy_trim.sp
xcsa det_in 0 sig ref vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib_csa ifb ifb_fast vdd 0 csa_pair
cstrip strip 0 10p
rstrip strip det_in 50
vcsa_rst csa_rst 0 0
vfast fb_fast 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
xshaper sig ref inp inn vcm trim0 trim1 ib_sh vdd 0 shaper
xload_disc ib_disc ib_disc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_p inp 0 60f
cwire_n inn 0 60f
vrst pd_rst 0 {vdd}
vhold pd_hold 0 0

xdut inp inn hold_p hold_n pd_hold pd_rst vcm ib vdd 0 sense_p sense_n pdet
cload_p hold_p 0 0.2p
cload_n hold_n 0 0.2p

* loop opened between the hold nodes and the error stage
vprobe_p sense_p hold_p dc 0 ac {vi_on}
vprobe_n sense_n hold_n dc 0 ac {sign*vi_on}
iprobe_p 0 sense_p dc 0 ac {ii_on}
iprobe_n 0 sense_n dc 0 ac {sign*ii_on}

* operating point
* At rest the loop sits in the dead band between its up and down drivers, where its gain is zero.
* A steady differential current on the hold nodes makes one pair of drivers conduct, so the input
* then leads (pull > 0, up drivers) or trails (pull < 0, down drivers) the held difference, by
* 2 to 70 mV over 0.1 to 5 uA. Both sides are swept and the worst margin is printed.
ipull_p hold_p 0 dc {pull}
ipull_n 0 hold_n dc {pull}

.control
set worst = 1000
foreach current 0.1u 0.2u 0.3u 0.5u 1u 5u -0.1u -0.2u -0.3u -0.5u -1u -5u
  alterparam pull = $current
  alterparam vi_on = 1
  alterparam ii_on = 0
  reset
  op
  let lead_mv = ((v(inp) - v(inn)) - (v(hold_p) - v(hold_n)))*1e3
  let held_cm = (v(hold_p) + v(hold_n))/2
  echo "pull $current: lead_mv $&lead_mv held_cm $&held_cm"
  if (held_cm < 0.8) or (held_cm > 0.9)
    echo Error: held common mode outside 0.80 to 0.90 V at pull $current
  end
  ac dec 20 1 10g
  let a1 = (i(vprobe_p) - i(vprobe_n))/2
  let b1 = (v(sense_p) - v(sense_n))/2
  set first_plot = $curplot
  alterparam vi_on = 0
  alterparam ii_on = 1
  reset
  ac dec 20 1 10g
  let c2 = (i(vprobe_p) - i(vprobe_n))/2
  let d2 = (v(sense_p) - v(sense_n))/2

  * loop gain, positive for negative feedback
  let a = {$first_plot}.a1
  let b = {$first_plot}.b1
  let loop = -1/(1 - 1/(2*(a*d2 - b*c2) + b + c2))
  let loop_db = db(loop)
  let loop_phase = cph(loop)*180/pi
  let loop_phase = loop_phase - 360*floor((loop_phase[0] + 180)/360)
  let phase_deg = 180 + loop_phase
  let dc_db = loop_db[0]
  meas ac unity when loop_db=0 fall=1
  meas ac pm find phase_deg at=unity
  let unity_mhz = unity/1e6
  echo "pull $current: dc_db $&dc_db unity_mhz $&unity_mhz pm $&pm"
  if pm < $worst
    set worst = "$&pm"
  end
end
echo "pm_deg = $worst"
.endc
.end
