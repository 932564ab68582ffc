shaper loop gain by tian's method, both stages, differential and common mode

.include blocks/shaper_bias.spice
.include blocks/shaper_cr.spice
.include blocks/shaper_rc.spice
.include blocks/shaper_ota.spice

.param t0=1 t1=0
.param vi1=0 ii1=0 vi2=0 ii2=0 sign=-1

* supply, bias and references as in the channel
vdd vdd 0 {vdd}
xbias_block ib_csa ib_rail ib ib_pd ib_disc ifb ifb_fast vdd 0 bias
cwire_ib ib 0 60f
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_disc ib_disc ib_disc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm_board vcm_src 0 0.85
rcm vcm_src vcm 10k
cwire_vcm vcm 0 80f
vtrim0 trim0 0 {t0*vdd}
vtrim1 trim1 0 {t1*vdd}

* the csa pair on its rail drives the shaper, with the detector on its input
xrail vq csa_rst ib_rail vdd 0 rail
.include benches/include/dummy_code.sp
.include benches/include/dummy_trim.sp
xcsa det_in 0 inp inn vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib_csa ifb ifb_fast vdd 0 csa_pair
cstrip strip 0 10p
rstrip strip det_in 50
vcsa_rst csa_rst 0 0
vfast fb_fast 0 0
cwire_sig inp 0 40f
cwire_ref inn 0 40f

* the shaper rebuilt from its own subcircuits, each ota opened at its outputs
* The probe voltage sources run from the feedback side (_fb) to the ota outputs, and the probe
* current sources inject into the feedback side. Each pair is driven in opposite phase for the
* differential loop and in phase for the common-mode loop, and the pair of the other stage stays
* at zero, so that stage runs closed.
xbias ib trim0 trim1 short0 short1 vdd 0 shaper_bias

xcr inp inn sum1_a sum1_b mid_n_fb mid_p_fb short0 short1 0 shaper_cr
xota1 sum1_a sum1_b mid_p mid_n mid_p_fb mid_n_fb vcm ib vdd 0 shaper_ota
vprobe1_p mid_p_fb mid_p dc 0 ac {vi1}
vprobe1_n mid_n_fb mid_n dc 0 ac {sign*vi1}
iprobe1_p 0 mid_p_fb dc 0 ac {ii1}
iprobe1_n 0 mid_n_fb dc 0 ac {sign*ii1}

xrc mid_n_fb mid_p_fb sum2_a sum2_b outp_fb outn_fb short0 short1 0 shaper_rc
xota2 sum2_a sum2_b outn outp outn_fb outp_fb vcm ib vdd 0 shaper_ota
vprobe2_p outn_fb outn dc 0 ac {vi2}
vprobe2_n outp_fb outp dc 0 ac {sign*vi2}
iprobe2_p 0 outn_fb dc 0 ac {ii2}
iprobe2_n 0 outp_fb dc 0 ac {sign*ii2}

* peak detector and discriminator inputs with the 300 um of wire
cload_p outp_fb 0 0.3p
cload_n outn_fb 0 0.3p

.control
op
let out_cm = (v(outp) + v(outn))/2
let stage1_cm = (v(mid_p) + v(mid_n))/2
print out_cm stage1_cm
if abs(out_cm - 0.85) > 0.05
  echo Error: output common mode outside 0.80 to 0.90 V
end
if abs(stage1_cm - 0.85) > 0.05
  echo Error: first-stage common mode outside 0.80 to 0.90 V
end

* every stage, loop and trim code
* The worst code of each stage and loop is printed. A longer code raises the feedback
* resistors, which moves the low-frequency zeros of the feedback networks but not the crossing.
foreach stage 1 2
  set worst_dm = 1000
  set worst_cm = 1000
  foreach sign -1 1
    foreach code 0 1 2 3
      let bit1 = floor($code/2)
      let bit0 = $code - 2*bit1
      alterparam t1 = $&bit1
      alterparam t0 = $&bit0
      alterparam sign = $sign

      * run 1, voltage probe
      if $stage = 1
        alterparam vi1 = 1
        alterparam ii1 = 0
        alterparam vi2 = 0
        alterparam ii2 = 0
      else
        alterparam vi1 = 0
        alterparam ii1 = 0
        alterparam vi2 = 1
        alterparam ii2 = 0
      end
      reset
      ac dec 20 1 10g
      if $stage = 1
        let a1 = (i(vprobe1_p) + $sign*i(vprobe1_n))/2
        let b1 = (v(mid_p_fb) + $sign*v(mid_n_fb))/2
      else
        let a1 = (i(vprobe2_p) + $sign*i(vprobe2_n))/2
        let b1 = (v(outn_fb) + $sign*v(outp_fb))/2
      end
      set first_plot = $curplot

      * run 2, current probe
      if $stage = 1
        alterparam vi1 = 0
        alterparam ii1 = 1
      else
        alterparam vi2 = 0
        alterparam ii2 = 1
      end
      reset
      ac dec 20 1 10g
      if $stage = 1
        let c2 = (i(vprobe1_p) + $sign*i(vprobe1_n))/2
        let d2 = (v(mid_p_fb) + $sign*v(mid_n_fb))/2
      else
        let c2 = (i(vprobe2_p) + $sign*i(vprobe2_n))/2
        let d2 = (v(outn_fb) + $sign*v(outp_fb))/2
      end

      * loop gain, positive for negative feedback
      let a = {$first_plot}.a1
      let b = {$first_plot}.b1
      let loop = -1/(1 - 1/(2*(a*d2 - b*c2) + b + c2))
      let loop_db = db(loop)
      let loop_phase = cph(loop)*180/pi
      let loop_phase = loop_phase - 360*floor((loop_phase[0] + 180)/360)
      let phase_deg = 180 + loop_phase
      let dc_db = loop_db[0]
      if dc_db < 20
        echo Error: stage $stage loop gain below 20 dB at 1 Hz, sign $sign code $code
      end
      meas ac unity when loop_db=0 fall=1
      meas ac pm find phase_deg at=unity
      let unity_mhz = unity/1e6
      echo "stage $stage sign $sign code $code: dc_db $&dc_db unity_mhz $&unity_mhz pm $&pm"
      if $sign < 0
        if pm < $worst_dm
          set worst_dm = "$&pm"
          set worst_dm_mhz = "$&unity_mhz"
        end
      else
        if pm < $worst_cm
          set worst_cm = "$&pm"
          set worst_cm_mhz = "$&unity_mhz"
        end
      end
    end
  end
  echo "pm_deg = $worst_dm"
  echo "cm_pm_deg = $worst_cm"
  echo "unity_mhz_stage$stage = $worst_dm_mhz"
  echo "cm_unity_mhz_stage$stage = $worst_cm_mhz"
end
.endc
.end
