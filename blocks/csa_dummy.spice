.subckt csa_dummy replica_in det_ref

* dummy detector, ten 1 pF units
xdummy0 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; one 1 pF unit
xdummy1 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; second 1 pF unit
xdummy2 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; third 1 pF unit
xdummy3 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; fourth 1 pF unit
xdummy4 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; fifth 1 pF unit
xdummy5 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; sixth 1 pF unit
xdummy6 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; seventh 1 pF unit
xdummy7 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; eighth 1 pF unit
xdummy8 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; ninth 1 pF unit
xdummy9 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; tenth 1 pF unit
.ends csa_dummy
