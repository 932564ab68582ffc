csa loop gain with 10 pF at the input, Tian's method

* The main csa is built from the pair's own parts with the probe between its output and
* the feedback network; the replica, the dummy and the shaper stay as in the channel.
.param trim_code = 1
.param vi_on = 1
.param ii_on = 0

.include benches/include/package.sp
.include benches/include/detector.sp
.include benches/include/references.sp
.include blocks/csa.spice
.include blocks/csa_bias.spice
.include blocks/csa_dummy.spice
.include benches/include/dummy_code.sp
.include benches/include/dummy_trim.sp
.param threshold_fc = 2
vdda_source vdda_board 0 {vdd}
vddd_source vddd_board 0 {vddd}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*floor(trim_code/2)}
vcsa_rst csa_rst 0 0
vfast fb_fast 0 0

xbias ib_csa ib_rail ib_sh ib_pd ib_disc ifb ifb_fast vdda vssa bias
xrail vq csa_rst ib_rail vdda vssa rail
xcsa_bias ib_csa ifb ifb_fast ib_main ib_replica vdda vssa csa_bias
xmain det_in sig fb vq csa_rst fb_fast ib_main ifb ifb_fast vdda vssa csa
xreplica replica_in ref ref vq csa_rst fb_fast ib_replica ifb ifb_fast vdda vssa csa
xdummy replica_in det_ref dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 vssa csa_dummy
cwire_det det_in vssa 50f
cwire_replica replica_in vssa 50f
xshaper sig ref outp outn vcm trim0 trim1 ib_sh vdda vssa shaper
cwire_sig sig vssa 40f
cwire_ref ref vssa 40f
cload_p outp vssa 0.3p
cload_n outn vssa 0.3p
* the detector and discriminator bias inputs, as in the channel
xload_pd ib_pd ib_pd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_disc ib_disc ib_disc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* probe: feedback side fb, driving side sig
vprobe fb sig dc 0 ac {vi_on}
iprobe 0 fb dc 0 ac {ii_on}

.control
op
let window_vq = v(vq)
let window_sig = v(sig)
let window_ref = v(ref)
print window_vq window_sig window_ref
if (window_vq < 0.95) or (window_vq > 1.45) or (window_sig < 0.3) or (window_sig > 1.0) or (window_ref < 0.3) or (window_ref > 1.0)
  echo Error: csa operating point outside its window
end

ac dec 20 1k 1g
let a1 = i(vprobe)
let b1 = v(fb)
set first_plot = $curplot
alterparam vi_on = 0
alterparam ii_on = 1
reset
ac dec 20 1k 1g
let c2 = i(vprobe)
let d2 = v(fb)
let a = {$first_plot}.a1
let b = {$first_plot}.b1
let loop = -1/(1 - 1/(2*(a*d2 - b*c2) + b + c2))
let loop_db = vdb(loop)
meas ac dc_gain_db find loop_db at=10k
meas ac unity_hz when loop_db=0 fall=1
let phase_deg = 180 + vp(loop)*180/pi
meas ac phase_at_unity find phase_deg at=unity_hz
* the loop phase starts near 0 at low frequency, so one wrap is taken out
let pm_deg = phase_at_unity - 360*floor((phase_at_unity + 180)/360)
print dc_gain_db unity_hz pm_deg
.endc
.end
