* the channel with a single-ended front end: the shaper takes the main csa against a fixed
* reference, so the replica's output is left unused; for comparison plots only

.include benches/include/package.sp
.include benches/include/detector.sp
.include benches/include/references.sp
.include benches/include/controls.sp
.include benches/include/dummy_code.sp
.include benches/include/dummy_trim.sp

.subckt channel_single det_in det_ref ref_fixed vcm vth trim0 trim1 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 csa_rst fb_fast pd_hold pd_rst trig hold_p hold_n vdd vss
xbias ib_csa ib_rail ib_sh ib_pd ib_disc ifb ifb_fast vdd vss bias
xrail vq csa_rst ib_rail vdd vss rail
xcsa det_in det_ref sig ref vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib_csa ifb ifb_fast vdd vss csa_pair
xshaper sig ref_fixed outp outn vcm trim0 trim1 ib_sh vdd vss shaper
xpdet outp outn hold_p hold_n pd_hold pd_rst vcm ib_pd vdd vss hold_p hold_n pdet
xdisc outp outn vth vcm trig ib_disc vdd vss disc
cwire_sig sig vss 40f
cwire_ref ref vss 40f
cwire_outp outp vss 60f
cwire_outn outn vss 60f
cwire_vq vq vss 40f
cwire_vcm vcm vss 80f
cwire_vth vth vss 40f
.ends channel_single

* the reference is an ideal source at the replica's idle level, the best case for a single-ended chain
vref_fixed ref_fixed 0 {ref_level}
xchannel det_in det_ref ref_fixed vcm vth trim0 trim1 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 csa_rst fb_fast pd_hold pd_rst trig hold_p hold_n vdda vssa channel_single
xtrig_buffer trig vssd vssd vddd vddd trig_logic sky130_fd_sc_hd__buf_2
chold_p hold_p vssa 0.2p
chold_n hold_n vssa 0.2p
