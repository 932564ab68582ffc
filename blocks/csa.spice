* ib is the gate of the nfet bias diode, and ifb and ifb_fast are the gates of the pfet diodes, all held in csa_pair
.subckt csa in out fb vq rst fast ib ifb ifb_fast vdd vss

* input device
* The source and well sit on vq, so the input idles one V_SG below the quiet rail.
xinput fold in vq vq sky130_fd_pr__pfet_01v8 w=1000 l=0.3 nf=50 ad=145 as=145 pd=1029 ps=1029 ; 0.5 uA/um, weak to moderate inversion, near Cdet/3

* fold
* The sink sets the input current at its own value less the load, so an overload can take at most the load current more from vq.
xsink fold ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=110 l=2 nf=11 ad=16 as=16 pd=121 ps=121 ; 545 uA from a narrower diode, 0.25 V overdrive keeps its gm near half the input gm
xcascode_n out vcn fold vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=42 ps=42 ; about 40 uA, weak inversion for a low input impedance

* output load
xload load pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=42 ps=42 ; 40 uA at its 0.25 V drop
xcascode_p out pc load vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=7 as=7 pd=50 ps=50 ; long for gain

* bias legs
xleg_pb pb_leg ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; 4.1 uA, V_DS 0.25 V against V_DSsat 0.23 V at tt, 0.23 V against 0.20 V at ss, -20 C
xleg_pb_cascode pb_raw vcn_raw pb_leg vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; V_DS 0.29 V against V_DSsat 0.18 V at tt, 0.17 V against 0.16 V at ss, -20 C
xdiode_pb pb_raw pb_raw vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA, same size as xleg_vref
xleg_pc pc_raw ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; 5 uA, uncascoded because pc_raw sits at 0.34 V at tt
xdiode_pc pc_raw pc_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leaves the load about 0.3 V
* The cascode diode takes its current from the pc leg, which ib alone sets, so no leg of this bias can rest
* at zero current: the pb leg's cascode takes its gate from this diode.
xleg_vcn vcn_raw pc_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, same size as xdiode_pc
xdiode_vcn vcn_raw vcn_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sets the fold at 0.375 V against the sink's V_DSsat of 0.243 V at tt, 0.307 V against 0.188 V at ss, -20 C
xleg_vref vref pb_raw vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xdiode_vref vref vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; output baseline near 0.6 V

* bias low-pass filters
* The mirrors into the fold and the output multiply the current noise of their diodes and legs by up to 55,
* so every such gate sits behind a series resistance and a MOS capacitor.
* The bypass switches close while rst or fast is high, so the biases settle at the speed of the diodes during start-up,
* and the fold's swings in the fast phase can't kick the sink gate through its 1 pF of gate-drain capacitance.
* The sink gate needs megohms, taken from triode pfets with a gate at vss and their own well on the diode side.
* Triode nfets with a gate at vdd stopped the operating point from converging at ss and 85 C.
xfilter_ib0 ib vss ib_half ib sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 5 Mohm in two
xfilter_ib1 ib_half vss ib_quiet ib sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; second half of xfilter_ib0
xbypass_ib ib start ib_quiet vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, closed only in the start-up phases; lvt, because a standard nfet passing 0.83 V stayed off at ss, -20 C and 1.71 V; at 1 um the charge that its opening left on the sink gate stepped the pair's draw on vq by 0.54 uA at tt, 0.23 uA at 0.42 um
xcap_ib0 vss ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 6 pF in two, beside the sink gate
xcap_ib1 vss ib_quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; second half, as xcap_ib0
* A triode pfet on the cascode gate conducted only while vcn_raw was well above threshold, so a gate left low
* at the end of reset stayed low and railed the output. The poly resistors conduct both ways.
xfilter_vcn0 vcn_raw vcn_half vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 0.28 Mohm in two
xfilter_vcn1 vcn_half vcn vss sky130_fd_pr__res_high_po w=0.35 l=150 ; second half of xfilter_vcn0
xbypass_vcn vcn_raw start vcn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xbypass_ib, lvt for the 1.04 V it passes at ss, -20 C
xcap_vcn vss vcn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF
xfilter_pb0 pb_raw pb_half vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 0.28 Mohm in two
xfilter_pb1 pb_half pb vss sky130_fd_pr__res_high_po w=0.35 l=150 ; second half of xfilter_pb0
xbypass_pb pb_raw start pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same size as xbypass_ib
xcap_pb vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF to vdd
xfilter_pc0 pc_raw pc_half vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 0.28 Mohm in two
xfilter_pc1 pc_half pc vss sky130_fd_pr__res_high_po w=0.35 l=150 ; second half of xfilter_pc0
xbypass_pc pc_raw start pc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same size as xbypass_ib
* At power-up pc starts at vdd with its 3 pF, and the cascode diode's leg waits for it. While rst is high this pull
* holds pc low, so vcn and the pb leg come up at once; in the fast phase the diode brings pc back to its level.
xstart_pc pc_raw rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds pc_raw at 0.07 to 0.08 V against its diode at tt, ss, -20 C and ff, -20 C
xcap_pc vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 3 pF to vdd

* feedback capacitor and reset
* The reset has no switch on in or out. A switch across Cf would set out = in near 0.2 V and starve the fold sink,
* and a switch from the input to a copied idle level missed the closed loop's level by 8 mV at ss, -20 C.
* The fast tail runs through reset as well, so the loop itself sets out at vref and in wherever the fold balances.
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.45 ; 225 fF, the drawn input-to-output coupling adds about 25 fF

* start-up clamp
* A railed output could otherwise wait hundreds of microseconds for ifb to move the 10 pF input.
* The pfet conducts once out is well above in, and its well is on vdd to keep it off through a 100 fC signal.
* The nfet conducts once in is a threshold above out, which a signal never asks for.
xclamp_high in in fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, idle for normal signals
xclamp_low in in fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same size as xclamp_high

* krummenacher feedback
* The sink on the input copies half of a replica of the tail, so the net current into the input stays within half the tail.
xtail tail ifb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 nA, half the diode
xtail_fast tail_fast ifb_fast vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4 ; 2 uA, half the diode, low density for headroom
xtail_switch tail fast_b tail_fast vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum length, closed while fast or rst is high
xfeedback in vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold leaves the tail room at 1.71 V
xsense vss fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xfeedback
xcopy copy ifb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica of the tail
xcopy_fast copy_fast ifb_fast vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4 ; replica of xtail_fast
xcopy_switch copy_fast_diode fast_b copy_fast vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xtail_switch
xdiode_half copy copy vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 37 nA, V_DSsat 0.04 V at tt
xhalf in copy vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=4 ad=2.44 as=2.44 pd=17.38 ps=17.38 ; 5% over half for its V_DS of 0.21 V against 0.50 V, 0.504 of the diode at tt
* The fast tail's half has a diode and sink of its own, so the slow sink's gate holds its level when fast falls.
* The slow pair is long and wide, because at 37 nA a narrow pair set the sink 17% below half at the input's 0.21 V.
xdiode_half_fast copy_fast_diode copy_fast_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA; short, so its gate falls with the tail node when fast falls
xhalf_fast in copy_fast_diode vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=1 ad=1.32 as=1.32 pd=9.68 ps=9.68 ; width trimmed so that the fast idle is within 2.7 mV of the slow one at every corner

* ifb start-up
* ifb is a 40 nA line with about 2 pF to vdd, so at power-up it starts with no V_SG and its own current would
* need tens of microseconds to bring the tails up. While rst or fast is high it is joined to ifb_fast, whose diode
* holds it within about 0.11 V of its level.
xjoin_ifb_n ifb start ifb_fast vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, so it conducts at the lines' 0.5 to 0.8 V, where the pfet alone is weak
xjoin_ifb_p ifb fast_b ifb_fast vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l=0.5, longer than minimum, for less off leakage onto ifb's 40 nA

* start-up phases: start is high while rst or fast is high, fast_b is its complement
xselect_rst_p select_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet width
xselect_fast_p fast_b fast select_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; in series with xselect_rst_p
xselect_fast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xselect_rst_n fast_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xstart_n start fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter, drives five switch gates
xstart_p start fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet width

.ends csa
