.subckt shaper_cr in_a in_b sum_a sum_b out_a out_b short0 short1 vss

* input capacitors, 1 pF
* Cin into the virtual ground with Rf and Cf across gives the CR and the first RC,
* 17.9 ns at code 0. Feedback 333 fF, gain Cin/Cf = 3.
xc1 in_a sum_a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; cin, 1 pF
xc2 in_b sum_b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; matches xc1

* rf 53.6k + 17.2k + 38.6k
xc3 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=12.75 l=12.75 ; cf, 333 fF for a gain of 3
xr7 out_a rf_a1 vss sky130_fd_pr__res_high_po w=0.69 l=112.39 ; 53.6k base of rf
xr8 rf_a1 rf_a2 vss sky130_fd_pr__res_high_po w=0.69 l=34.88 ; 17.2k segment, shorted by xm5 while trim0 is low
xr9 rf_a2 sum_a vss sky130_fd_pr__res_high_po w=0.69 l=80.46 ; 38.6k segment, shorted by xm6 while trim1 is low
xm5 rf_a1 short0 rf_a2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; shorts xr8, wide for low on-resistance
xm6 rf_a2 short1 sum_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; shorts xr9, same size as xm5
xc4 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=12.75 l=12.75 ; matches xc3
xr10 out_b rf_b1 vss sky130_fd_pr__res_high_po w=0.69 l=112.39 ; matches xr7
xr11 rf_b1 rf_b2 vss sky130_fd_pr__res_high_po w=0.69 l=34.88 ; matches xr8
xr12 rf_b2 sum_b vss sky130_fd_pr__res_high_po w=0.69 l=80.46 ; matches xr9
xm7 rf_b1 short0 rf_b2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matches xm5
xm8 rf_b2 short1 sum_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matches xm6

* wire estimates
cw1 sum_a vss 20f ; wire estimate
cw2 sum_b vss 20f ; wire estimate
cw3 out_a vss 30f ; wire estimate
cw4 out_b vss 30f ; wire estimate
.ends shaper_cr
