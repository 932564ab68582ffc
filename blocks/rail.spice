.subckt rail vq ib vdd vss

* bias
* The nfet cascodes take their gate from ib, one resistor drop above the mirror diode, so it is referred to vss.
* A cascode bias fed from a vdd-referred pfet moved with every supply step and carried the step into the gate sink.
xdiode_ib ib_low ib_low vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA, unit of the nfet mirrors
xcascode_drop ib ib_low vss sky130_fd_pr__res_high_po w=0.35 l=35 ; 35 kohm, 0.35 V of cascode headroom, ib stays near 1 V for the bias block's output
xcascode_bypass vss ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.8 pF against the cascodes' gate-drain coupling
cwire_ib ib vss 20f ; wire estimate

* gate diode of the source
* The gate node follows vdd, and every femtofarad from it to a vss-referred node passes ten times its charge into vq on a supply step, so its sink is cascoded and small.
xgate gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=29 pd=206 ps=206 ; 127 uA, low threshold leaves the cascoded sink about 1 V
xgate_casc gate ib gate_sink vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; low threshold leaves the sink 0.3 V, about 10 fF to vss
xgate_sink gate_sink ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=101.7 l=2 nf=10 ad=14.7 as=14.7 pd=105 ps=105 ; 127 uA, enough source current for the shunt at ss, -20 C and 1.71 V; long for output resistance

* source bias low-pass
* The source current is 127 times ib, so the bias line noise would reach vq as current noise well above its budget.
* Every mirror of ib in the rail takes the filtered copy.
* The corner sits near 150 kHz, because the rail has no start-up control to bypass a slower filter.
xfilter0 ib_low ib_half vss sky130_fd_pr__res_high_po w=0.35 l=135 ; 0.25 Mohm in two
xfilter1 ib_half ib_quiet vss sky130_fd_pr__res_high_po w=0.35 l=135 ; second half of xfilter0
xfilter_cap vss ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF beside the sink gate
cwire_gate gate vss 3f ; wire estimate, local

* cascode biases
xcasc_p_diode cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 uA, leaves the source about 0.2 V at 1.8 V
xcasc_p_sink_casc cascode_p ib cascode_p_sink vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; its drain follows vdd, so the shared mirror gate is shielded
xcasc_p_sink cascode_p_sink ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xcasc_p_bypass vdd cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; about 5 pF to vdd against the cascode's gate-drain capacitance

* source
xsource0 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=650 l=1 nf=26 ad=94 as=94 pd=677 ps=677 ; 1.27 mA in four quarters, 13 times the diode, weak inversion for a low drop
xsource1 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=650 l=1 nf=26 ad=94 as=94 pd=677 ps=677 ; second quarter of the source
xsource2 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=650 l=1 nf=26 ad=94 as=94 pd=677 ps=677 ; third quarter of the source
xsource3 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=650 l=1 nf=26 ad=94 as=94 pd=677 ps=677 ; fourth quarter of the source
xsource_casc vq cascode_p middle vdd sky130_fd_pr__pfet_01v8 w=200 l=0.3 nf=10 ad=29 as=29 pd=206 ps=206 ; cascode for the whole 1.27 mA

* reference
* vq is held one replica V_SG above a fraction of a zero-temperature-coefficient nfet V_GS, so the csa inputs sit near 0.2 V at every corner.
xtop top top vq vq sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA, low threshold to leave its copies room
xtop_sink top ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA, same size as xdiode_ib
xreplica sense sense vq vq sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 uA, the density of the csa input
xreplica_sink sense ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA, half of xdiode_ib
xztc_src ztc top vq vq sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xztc ztc ztc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; near zero temperature coefficient at 2.5 uA/sq
xdivider_top0 ztc top_1 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; one 15.5 kohm unit, 10 of 13 above target so the csa inputs idle near 0.2 V
xdivider_top1 top_1 top_2 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top2 top_2 top_3 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top3 top_3 top_4 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top4 top_4 top_5 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top5 top_5 top_6 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top6 top_6 top_7 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top7 top_7 top_8 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top8 top_8 top_9 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_top9 top_9 target vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_bottom2 target bottom_3 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_bottom3 bottom_3 bottom_4 vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; same unit as xdivider_top0
xdivider_bottom4 bottom_4 vss vss sky130_fd_pr__res_high_po w=0.69 l=32.9 ; 3 of 13 units of 15.5 kohm

* shunt loop
* The error amplifier drives the shunt gate directly, and the series RC on that node puts a zero below the crossover set by the 50 pF on vq.
xtail tail top vq vq sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xpair_sense drop sense tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA, half the tail at balance
xpair_target shunt_gate target tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xpair_sense
xdrop drop drop vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load of the pair
xmirror shunt_gate drop vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xdrop
xzero0 shunt_gate zero_1 vss sky130_fd_pr__res_high_po w=0.69 l=24.7 ; 11.6 kohm
xcompensation vss zero_1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; about 4.5 pF
xshunt vq shunt_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=42 ps=42 ; 100 uA at balance, several times that at full drive

* overshoot clamp
* During the supply ramp the amplifier slews while the surplus charges vq, so this device takes the excess once vq is about 0.1 V high.
xclamp vq sense vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; under 0.2 uA at balance

* decoupling, eight 6.2 pF nfet gates
xdecouple0 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; one 6.2 pF gate
xdecouple1 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple2 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple3 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple4 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple5 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple6 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple7 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
cwire_vq vq vss 50f ; wire estimate

.ends rail
