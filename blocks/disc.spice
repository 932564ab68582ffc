.subckt disc inp inn vth vcm trig ib vdd vss

* bias
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long l for mirror accuracy at low vds
xtail_signal tail_signal ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
xtail_threshold tail_threshold ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA

* signal and threshold pairs
* lvt keeps the tails at 0.25 V or more at ss and -20 C with the inputs at 0.85 V.
xsignal_p left inp tail_signal vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 80 um2 per device for 1.2 mV of offset over both pairs
xsignal_n right inn tail_signal vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches xsignal_p
xthreshold_p right vth tail_threshold vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches xsignal_p
xthreshold_n left vcm tail_threshold vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches xsignal_p

* first stage load
* The plain pfet needs about 1.1 V of vsg here, which left the second stage without a tail at ss and -20 C.
* The loads' mismatch dominated the offset, so they are twice as long at the same W/L. A longer
* load halves it again but doubles the delay at 5 mV of overdrive.
xload_left left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; l = 1 for half the mismatch of the shorter load
xload_right right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xload_left
xboost_left left right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 0.7 of the diode, gain without latching
xboost_right right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; matches xboost_left
cwire_left left vss 10f ; wire estimate
cwire_right right vss 10f ; wire estimate

* second stage
xtail_second tail_second ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 30 uA
xsecond_p fall left tail_second vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; short for speed, its offset divided by the first gain
xsecond_n rise right tail_second vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xsecond_p
xdiode_fall fall fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 15 uA at half the tail
xdiode_rise rise rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xdiode_fall

* single-ended conversion
xcopy_fall sink fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1:1 copy for the single-ended output
xcopy_rise decide rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xcopy_fall
xsink sink sink vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; diode of the output mirror
xpull decide sink vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1:1 with xsink

* hysteresis
* A small copy of one load feeds the other side that trig already favours, about 1/60 of the
* load current, so the trip point moves by about 2 mV. It scales with the load current, because a
* fixed steered current latched the comparator at low supply while the pairs were starved,
* and the operating point then failed under source stepping.
xhyst_left hyst_right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long for matching
xhold_high right decide_b hyst_right vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch, it carries nA
xhyst_right hyst_left right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3.2 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches xhyst_left
xhold_low left trig hyst_left vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch, it carries nA

* output inverters
xinvert_n decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
xinvert_p decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about twice the nfet for even edges
xdrive_n trig decide_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one buffer input
xdrive_p trig decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; 2.5 times the nfet for even edges
cwire_decide decide vss 5f ; wire estimate

.ends disc
