.subckt csa_pair det_in det_ref sig ref vq csa_rst fb_fast dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 ib ifb ifb_fast vdd vss

* bias, kept apart so that the loop bench can build one csa from the same parts
xbias ib ifb ifb_fast ib_main ib_replica vdd vss csa_bias ; terminations and one bias feed per csa

* amplifiers
xmain det_in sig sig vq csa_rst fb_fast ib_main ifb ifb_fast vdd vss csa ; signal csa on det_in
xreplica replica_in ref ref vq csa_rst fb_fast ib_replica ifb ifb_fast vdd vss csa ; same cell as xmain

xdummy replica_in det_ref dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 vss csa_dummy ; 6 to 13.75 pF on the replica input, trimmed to the detector
.ends csa_pair
