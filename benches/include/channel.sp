* the channel on its package with the detector, board references and control buffers
* benches add the supply sources on vdda_board and vddd_board, the charge and the controls

.include benches/include/package.sp
.include benches/include/detector.sp
.include benches/include/references.sp
.include benches/include/controls.sp
.include benches/include/dummy_trim.sp
.include blocks/channel.spice

xchannel det_in det_ref vcm vth trim0 trim1 dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 csa_rst fb_fast pd_hold pd_rst trig hold_p hold_n vdda vssa channel
xtrig_buffer trig vssd vssd vddd vddd trig_logic sky130_fd_sc_hd__buf_2
chold_p hold_p vssa 0.2p
chold_n hold_n vssa 0.2p
