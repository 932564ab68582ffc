.subckt csa_bias ib ifb ifb_fast ib_main ib_replica vdd vss

* bias terminations
xdiode_ib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xdiode_ifb ifb ifb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 nA, twice each tail
xdiode_ifb_fast ifb_fast ifb_fast vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=4.64 pd=34 ps=34 ; 4 uA, twice each tail

* separate nfet bias for each csa
* The fold sinks hang on their bias line with about 1 pF of gate-drain capacitance, so a shared line would carry one csa's signal into the other.
* Each csa therefore gets its own diode behind two mirror outputs.
xturn_main turn_main ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xturn_replica turn_replica ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xturn_diode_main turn_main turn_main vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA, 1:1 with xfeed_main
xturn_diode_replica turn_replica turn_replica vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xturn_diode_main
xfeed_main ib_main turn_main vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xfeed_replica ib_replica turn_replica vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xbias_main ib_main ib_main vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; unit of every csa nfet mirror, at the density of the fold sink
xbias_replica ib_replica ib_replica vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; matches xbias_main
xbypass_main vss ib_main vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF
xbypass_replica vss ib_replica vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF

* feedback bias decoupling
* The tails' drains swing with the outputs, and ifb is a 1 Mohm node, so it carries about 10 pF.
xbypass_ifb0 vdd ifb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; half of the 10 pF on ifb
xbypass_ifb1 vdd ifb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; second half, as xbypass_ifb0
xbypass_ifb_fast vdd ifb_fast vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF
.ends csa_bias
