.subckt shaper_rc in_a in_b sum_a sum_b out_a out_b short0 short1 vss

* rin 26.8k + 8.7k + 19.4k
* Rf with 250 fF, gain Rf/Rin = 2.65, set so that code 1 gives 10 mV/fC in the channel at tt
xr1 in_a ri_a1 vss sky130_fd_pr__res_high_po w=0.69 l=55.07 ; 26.8k base of rin
xr2 ri_a1 ri_a2 vss sky130_fd_pr__res_high_po w=0.69 l=16.31 ; 8.7k segment, shorted by xm1 while trim0 is low
xr3 ri_a2 sum_a vss sky130_fd_pr__res_high_po w=0.69 l=39.09 ; 19.4k segment, shorted by xm2 while trim1 is low
xm1 ri_a1 short0 ri_a2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; shorts xr2, wide for low on-resistance
xm2 ri_a2 short1 sum_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; shorts xr3, same size as xm1
xr4 in_b ri_b1 vss sky130_fd_pr__res_high_po w=0.69 l=55.07 ; matches xr1
xr5 ri_b1 ri_b2 vss sky130_fd_pr__res_high_po w=0.69 l=16.31 ; matches xr2
xr6 ri_b2 sum_b vss sky130_fd_pr__res_high_po w=0.69 l=39.09 ; matches xr3
xm3 ri_b1 short0 ri_b2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matches xm1
xm4 ri_b2 short1 sum_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matches xm2

* rf 71.4k + 22.8k + 51.6k
xc1 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; cf, 250 fF
xr7 out_a rf_a1 vss sky130_fd_pr__res_high_po w=0.69 l=150.21 ; 71.4k base of rf
xr8 rf_a1 rf_a2 vss sky130_fd_pr__res_high_po w=0.69 l=47.00 ; 22.8k segment, shorted by xm5 while trim0 is low
xr9 rf_a2 sum_a vss sky130_fd_pr__res_high_po w=0.69 l=107.70 ; 51.6k segment, shorted by xm6 while trim1 is low
xm5 rf_a1 short0 rf_a2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; shorts xr8, wide for low on-resistance
xm6 rf_a2 short1 sum_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; shorts xr9, same size as xm5
xc2 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; matches xc1
xr10 out_b rf_b1 vss sky130_fd_pr__res_high_po w=0.69 l=150.21 ; matches xr7
xr11 rf_b1 rf_b2 vss sky130_fd_pr__res_high_po w=0.69 l=47.00 ; matches xr8
xr12 rf_b2 sum_b vss sky130_fd_pr__res_high_po w=0.69 l=107.70 ; matches xr9
xm7 rf_b1 short0 rf_b2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matches xm5
xm8 rf_b2 short1 sum_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matches xm6

* wire estimates
cw1 sum_a vss 20f ; wire estimate
cw2 sum_b vss 20f ; wire estimate
cw3 out_a vss 30f ; wire estimate
cw4 out_b vss 30f ; wire estimate
.ends shaper_rc
