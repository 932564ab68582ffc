.subckt shaper_bias ib trim0 trim1 short0 short1 vdd vss

* bias, 10 uA in from the pin
xm1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; 10 uA, unit of the ota mirrors
cw1 ib vss 30f ; wire estimate

* trim decode
* A segment switch is on while its bit is low, so short0 and short1 are the inverted bits.
xm2 short0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter nfet for the segment switches
xm3 short0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet width
xm4 short1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same size as xm2
xm5 short1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as xm3
cw2 short0 vss 50f ; wire estimate
cw3 short1 vss 50f ; wire estimate
.ends shaper_bias
