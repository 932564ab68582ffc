.subckt rail vq rst ib vdd vss
* rst is csa_rst: while it is high the rail's two filters are bypassed, so vq comes up with its biases rather than a
* filter's time constant after them

* bias
* The nfet cascodes take their gate from ib, one resistor drop above the mirror diode, so it is referred to vss.
* A cascode bias fed from a vdd-referred pfet moved with every supply step and carried the step into the gate sink.
xdiode_ib ib_low ib_low vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA, unit of the nfet mirrors
xcascode_drop ib ib_low vss sky130_fd_pr__res_high_po w=0.35 l=35 ; 35 kohm, 0.35 V of cascode headroom, ib stays near 1 V for the bias block's output
xcascode_bypass vss ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.8 pF against the cascodes' gate-drain coupling
cwire_ib ib vss 20f ; wire estimate

* gate diode of the source
* The gate node follows vdd, and every femtofarad from it to a vss-referred node passes 12.5 times its charge into vq on a supply step, so its sink is cascoded and small.
xgate gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=16 ad=58 as=58 pd=406 ps=406 ; 94 uA at tt (77 uA at ss, -20 C), same density and length as the source quarters
xgate_casc gate ib gate_sink vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; about 10 fF to vss; V_DS 0.69 V against V_DSsat 0.10 V at ss, -20 C
xgate_sink gate_sink ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=59 l=2 nf=7 ad=8.56 as=8.56 pd=63 ps=63 ; 7.4 ib, 72 uA at tt and 53 uA at ss, -20 C; at 7.25 ib the shunt kept only 74 uA at ss, 85 C beside the csa pair, and 7.5 ib cost 3.87 mW at tt

* second gate sink from vq
* A quarter of the gate sink is drawn from vq through a resistor, because ib falls by a quarter at ss, -20 C while the csa pair's draw falls by a fifth, and the shunt kept only 51 uA there.
* vq is held by the shunt loop, so this current carries no supply step. It is filtered as ib is.
xvq_ref0 vq vq_ref_half vss sky130_fd_pr__res_high_po w=0.35 l=135 ; 0.25 Mohm in two
xvq_ref1 vq_ref_half vq_ref vss sky130_fd_pr__res_high_po w=0.35 l=135 ; second half of xvq_ref0
xvq_ref_diode vq_ref vq_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.7 uA at tt and at ss, -20 C
xvq_filter0 vq_ref vq_ref_mid vss sky130_fd_pr__res_high_po w=0.35 l=135 ; 0.25 Mohm in two
xvq_filter1 vq_ref_mid vq_ref_quiet vss sky130_fd_pr__res_high_po w=0.35 l=135 ; second half of xvq_filter0
xvq_filter_cap vss vq_ref_quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF
xbypass_vq_ref vq_ref rst vq_ref_quiet vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xbypass_ib
xgate_sink_vq gate_sink vq_ref_quiet vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=3.63 as=3.63 pd=27.9 ps=27.9 ; 12.5 times xvq_ref_diode, 23 uA at tt and 24 uA at ss, -20 C (17 uA at ss, 85 C)

* source bias low-pass
* The source current is about 118 times ib, so the bias line noise would reach vq as current noise well above its budget.
* Every mirror of ib in the rail takes the filtered copy.
* The corner sits near 150 kHz; xbypass_ib shorts the filter while rst is high.
xfilter0 ib_low ib_half vss sky130_fd_pr__res_high_po w=0.35 l=135 ; 0.25 Mohm in two
xfilter1 ib_half ib_quiet vss sky130_fd_pr__res_high_po w=0.35 l=135 ; second half of xfilter0
xfilter_cap vss ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF beside the sink gate
xbypass_ib ib_low rst ib_quiet vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, closed only while rst is high; lvt, as the csa's, to pass 0.7 V at ss, -20 C
cwire_gate gate vss 3f ; wire estimate, local

* cascode regulation
* A common-gate sense device compares the source's drain with a replica one resistor drop below vdd, and its mirrored current pulls the cascode gate against a load from the gate diode.
* Every device of the loop is referred to vdd except the cascoded pull-down. The held drain still moves 0.5 mV per 100 mV of vdd, mostly from the drift of ib in the replica drop, which is 0.18 uA of source current at ss, -20 C.
xcasc_p_drop vdd cascode_p_top vss sky130_fd_pr__res_high_po w=0.35 l=28 ; 28 kohm, 0.27 V at tt and 0.20 V at ss, -20 C for the source
xcasc_p_diode cascode_p cascode_p cascode_p_top vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=4 nf=4 ad=16.2 as=16.2 pd=116 ps=116 ; 10 uA, replica of xboost_sense at twice its current
xcasc_p_sink_casc cascode_p ib cascode_p_sink vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; its drain follows vdd, so the shared mirror gate is shielded
xcasc_p_sink cascode_p_sink ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xcasc_p_bypass vdd cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; about 3 pF to vdd
xboost_sense boost_mirror cascode_p middle vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=4 nf=2 ad=8.12 as=8.12 pd=58.6 ps=58.6 ; 4.7 uA at tt, gm 61 uS, L = 4 so its drain swing moves the held drain by 0.27 mV per 100 mV; V_SD 0.78 V at ss, -20 C
xboost_diode boost_mirror boost_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4.7 uA
xboost_pull boost_pull_low boost_mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=18.6 ps=18.6 ; four times xboost_diode, 20 uA at tt; with the gate, ib and csa draw ideal the step charge at tt was 8.3 fC at one times and 7.3 fC at four times, and eight times was no better on the rail bench; V_DS 0.25 V against V_DSsat 0.11 V at ss, -20 C
xboost_pull_casc boost ib boost_pull_low vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.6 ps=18.6 ; the cascode gate follows vdd, so the pull-down is shielded
xboost_load boost gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=82 l=2 nf=4 ad=11.9 as=11.9 pd=88 ps=88 ; 20 uA at the gate diode's density, V_SD 1.04 V at tt
xboost_bypass vdd boost vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; about 3 pF, so the cascode gate follows a fast step with its source; the booster's closed-loop impedance then peaks under 1.2 dB at every corner

* source
xsource0 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1300 l=2 nf=52 ad=189 as=189 pd=1327 ps=1327 ; 1.18 mA in four quarters at tt; V_SD 0.28 V against V_DSsat 0.14 V, gm 3.4 mS, gds 70 uS each
xsource1 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1300 l=2 nf=52 ad=189 as=189 pd=1327 ps=1327 ; second quarter; at ss, -20 C V_SD 0.22 V against V_DSsat 0.11 V, gds 91 uS
xsource2 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1300 l=2 nf=52 ad=189 as=189 pd=1327 ps=1327 ; third quarter; at ss, 85 C V_SD 0.32 V against V_DSsat 0.15 V
xsource3 middle gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1300 l=2 nf=52 ad=189 as=189 pd=1327 ps=1327 ; fourth quarter; at ff, -20 C V_SD 0.26 V against V_DSsat 0.14 V, gds 99 uS
xsource_casc vq boost middle vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=32 ad=116 as=116 pd=808 ps=808 ; V_SD 0.39 V against 0.21 V at tt, 0.28 against 0.17 V at ss, -20 C; gm 10 mS, gds 0.30 mS; L = 2 or twice the width gave more step charge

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
xpair_sense drop sense tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 uA, wide so its V_SG leaves it saturated above the load
xpair_target shunt_gate target tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xpair_sense
xdrop drop drop vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.58 V at tt; a standard-threshold load put the pair in triode and 45 mV of offset on vq
xmirror shunt_gate drop vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xdrop
xzero0 shunt_gate zero_1 vss sky130_fd_pr__res_high_po w=0.69 l=49.4 ; 23.2 kohm; with 11.6 kohm and 4.5 pF a 10 uA step on vq rebounded 45% at ss, -20 C, now 16%
xcompensation vss zero_1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; about 9 pF, output impedance peak 0.47 kohm at tt and 0.85 kohm at ss, -20 C
xshunt vq shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=4 ad=14.5 as=14.5 pd=104 ps=104 ; 139 uA at tt, 111 uA at ss, -20 C, 90 uA at ss, 85 C and 198 uA at ff, -20 C, near the load's density so its gate sits at the mirror's

* overshoot clamp
* During the supply ramp the amplifier slews while the surplus charges vq, so this device takes the excess once vq is about 0.1 V high.
xclamp vq sense vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; under 0.2 uA at balance

* decoupling, sixteen 6.2 pF nfet gates
xdecouple0 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; one 6.2 pF gate
xdecouple1 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple2 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple3 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple4 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple5 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple6 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple7 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple8 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple9 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple10 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple11 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple12 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple13 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple14 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
xdecouple15 vss vq vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 6.2 pF, as xdecouple0
cwire_vq vq vss 50f ; wire estimate

.ends rail
