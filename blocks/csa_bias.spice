.subckt csa_bias ib ifb ifb_fast ib_main ib_replica vdd vss

* bias terminations
* The diode's gate sits one resistor drop below ib, so ib is a vss-referred gate for every nfet cascode of the csa bias.
xdrop_ib ib ib_low vss sky130_fd_pr__res_high_po w=0.35 l=25 ; about 23 kohm, 0.23 V at 10 uA
xcascode_ib ib_low ib ib_mid vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xturn_cascode_main, V_DS 0.48 V at tt; long, for output resistance
xdiode_ib ib_mid ib_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, V_DS 0.22 V against V_DSsat 0.14 V at tt, 0.17 V against 0.11 V at ss, -20 C
xdiode_ifb ifb ifb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 nA, twice each tail
xdiode_ifb_fast ifb_fast ifb_fast vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=4.64 pd=34 ps=34 ; 4 uA, twice each tail

* separate nfet bias for each csa
* The fold sinks hang on their bias line with about 1 pF of gate-drain capacitance, so a shared line would carry one csa's signal into the other.
* Each csa therefore gets its own diode behind two mirror outputs.
* The turn-around drains and the feeds are cascoded, so neither the fold sinks nor the input currents follow vdd.
* Each pfet diode takes its gate one resistor drop above its cascode's, as the nfet side does.
xturn_main turn_low_main ib_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, V_DS 0.22 V as xdiode_ib
xturn_replica turn_low_replica ib_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xturn_main
xturn_cascode_main turn_main ib turn_low_main vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; V_DS 0.50 V at tt, 0.24 V against V_DSsat 0.12 V at ss, -20 C; at l=3 it moves 130 ppm per 100 mV of vdd more than xdiode_ib at tt, against 320 ppm at l=1
xturn_cascode_replica turn_replica ib turn_low_replica vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xcascode_ib
xdrop_main turn_gate_main turn_main vss sky130_fd_pr__res_high_po w=0.35 l=25 ; about 23 kohm, as xdrop_ib
xdrop_replica turn_gate_replica turn_replica vss sky130_fd_pr__res_high_po w=0.35 l=25 ; about 23 kohm, as xdrop_ib
xturn_diode_main turn_high_main turn_gate_main vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA, low threshold leaves the nfet cascode 0.52 V at ss, -20 C
xturn_diode_replica turn_high_replica turn_gate_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xturn_diode_main
xturn_pcascode_main turn_gate_main turn_main turn_high_main vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; V_SD 0.50 V against V_DSsat 0.20 V at tt, 0.62 V against 0.17 V at ss, -20 C
xturn_pcascode_replica turn_gate_replica turn_replica turn_high_replica vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matches xturn_pcascode_main
xfeed_main feed_main turn_gate_main vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 ; 9.4 uA at tt, V_SD 0.30 V as xturn_diode_main; narrower than it to keep the input at 488 uA
xfeed_replica feed_replica turn_gate_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 ; matches xfeed_main
xfeed_cascode_main ib_main turn_main feed_main vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=46.08 ps=46.08 ; V_SD 0.67 V against V_DSsat 0.20 V at tt, 0.54 V against 0.17 V at ss, -20 C; at l=3 the feed moves 300 ppm per 100 mV more than the turn-around at tt, against 760 ppm at l=1
xfeed_cascode_replica ib_replica turn_replica feed_replica vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=3 ad=6.53 as=6.53 pd=46.08 ps=46.08 ; matches xfeed_cascode_main
xbias_main ib_main ib_main vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; unit of every csa nfet mirror, at the density of the fold sink
xbias_replica ib_replica ib_replica vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; matches xbias_main
xbypass_main vss ib_main vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF
xbypass_replica vss ib_replica vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF

* feedback bias decoupling
* The tails' drains swing with the outputs, and ifb is a 1 Mohm node. Each tail's gate-drain overlap (about 0.3 fF)
* carries at most 0.15 fC from a 100 fC signal, 0.1 mV on 2 pF. More capacitance would slow ifb's start.
xbypass_ifb vdd ifb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; about 2 pF, ifb's corner near 90 kHz from the diode's 1.1 uS, under the shaper's band
xbypass_ifb_fast vdd ifb_fast vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF
.ends csa_bias
