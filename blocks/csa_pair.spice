.subckt csa_pair det_in det_ref sig ref vq csa_rst fb_fast ib ifb ifb_fast vdd vss

* bias, kept apart so that the loop bench can build one csa from the same parts
xbias ib ifb ifb_fast ib_main ib_replica vdd vss csa_bias

* amplifiers
xmain det_in sig sig vq csa_rst fb_fast ib_main ifb ifb_fast vdd vss csa
xreplica replica_in ref ref vq csa_rst fb_fast ib_replica ifb ifb_fast vdd vss csa

xdummy replica_in det_ref csa_dummy
.ends csa_pair
