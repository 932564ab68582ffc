* trim switch
.subckt shaper_switch a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; about 100 ohm against a 3 kohm segment
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; twice the nmos width for mobility
.ends shaper_switch

* trimmed resistor
.subckt shaper_resistor a b trim0 trim0b trim1 trim1b vdd vss lbase=10 lfine=2 lcoarse=4
xbase a m1 vss sky130_fd_pr__res_high_po_0p35 l={lbase} ; unit value at code 3
xfine m1 m2 vss sky130_fd_pr__res_high_po_0p35 l={lfine} ; 0.19 of the unit value
xcoarse m2 b vss sky130_fd_pr__res_high_po_0p35 l={lcoarse} ; 0.40 of the unit value
xshortfine m1 m2 trim0 trim0b vdd vss shaper_switch
xshortcoarse m2 b trim1 trim1b vdd vss shaper_switch
.ends shaper_resistor

* fully differential two-stage ota
.subckt shaper_ota inp inn outp outn vcm nbias pbias vdd vss

* input stage
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; 40 uA, twice the bias diode
xinp firstn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; lvt keeps the tail in saturation
xinn firstp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; lvt keeps the tail in saturation
xloadp firstp middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 20 uA at 0.2 V overdrive
xloadn firstn middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 20 uA at 0.2 V overdrive

* first stage common mode
xsensep firstp middle vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm, above the load output resistance
xsensen firstn middle vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm, above the load output resistance

* output stage
xdrivep outp firstp vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 50 uA, 2.5 times the load
xdriven outn firstn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 50 uA, 2.5 times the load
xsourcep outp control vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 50 uA, ten times the control diode
xsourcen outn control vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 50 uA, ten times the control diode

* miller compensation
xzerop firstp millerp vss sky130_fd_pr__res_high_po_0p35 l=2 ; near 1/gm of the output device
xzeron firstn millern vss sky130_fd_pr__res_high_po_0p35 l=2 ; near 1/gm of the output device
xmillerp millerp outp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.5 pF
xmillern millern outn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.5 pF

* output common mode
xoutsensep outp common vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm, light against the feedback network
xoutsensen outn common vss sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm, light against the feedback network
xcmtail cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 10 uA, copy of the bias diode
xcmsense spare common cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; lvt for headroom above the tail
xcmref control vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; lvt for headroom above the tail
xcmspare spare spare vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; balances the control diode
xcmdiode control control vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 5 uA sets the output sources
.ends shaper_ota

* differentiator and first pole
.subckt shaper_first inp inn sump sumn outp outn trim0 trim0b trim1 trim1b vdd vss
xinputp inp sump sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, gain 2 against the feedback capacitor
xinputn inn sumn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, gain 2 against the feedback capacitor
xfeedbackp sump outp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.5 pF, 25 ns with 50 kohm
xfeedbackn sumn outn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.5 pF, 25 ns with 50 kohm
xresistorp sump outp trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=41.26 lfine=7.06 lcoarse=15.92 ; 50 kohm at code 2
xresistorn sumn outn trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=41.26 lfine=7.06 lcoarse=15.92 ; 50 kohm at code 2
.ends shaper_first

* passive pole and integrator
.subckt shaper_second inp inn sump sumn outp outn trim0 trim0b trim1 trim1b vdd vss
xseriesp inp polep trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=15.92 lfine=2.24 lcoarse=5.79 ; 20 kohm at code 2
xseriesn inn polen trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=15.92 lfine=2.24 lcoarse=5.79 ; 20 kohm at code 2
xpole polep polen sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF across, 25 ns with 10 kohm
xinputp polep sump trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=15.92 lfine=2.24 lcoarse=5.79 ; 20 kohm at code 2
xinputn polen sumn trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=15.92 lfine=2.24 lcoarse=5.79 ; 20 kohm at code 2
xfeedbackp sump outp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 135 fF, 25 ns with 185 kohm
xfeedbackn sumn outn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 135 fF, 25 ns with 185 kohm
xresistorp sump outp trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=155.1 lfine=28.69 lcoarse=61.46 ; 185 kohm, gain 9.24 over the input
xresistorn sumn outn trim0 trim0b trim1 trim1b vdd vss shaper_resistor lbase=155.1 lfine=28.69 lcoarse=61.46 ; 185 kohm, gain 9.24 over the input
.ends shaper_second

.subckt shaper inp inn outp outn vcm trim0 trim1 ib vdd vss

* bias
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 10 uA at 0.2 V overdrive
xsink pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; 20 uA into the pmos diode
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 20 uA reference for the tails

* trim inverters
xinv0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static load
xinv0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum, static load
xinv1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static load
xinv1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum, static load

* stages
xfirst inp inn firstsump firstsumn firstp firstn trim0 trim0b trim1 trim1b vdd vss shaper_first
xfirstota firstsump firstsumn firstp firstn vcm ib pbias vdd vss shaper_ota
xsecond firstp firstn secondsump secondsumn outp outn trim0 trim0b trim1 trim1b vdd vss shaper_second
xsecondota secondsump secondsumn outp outn vcm ib pbias vdd vss shaper_ota
cwirefirstp firstp vss 10f ; wire estimate
cwirefirstn firstn vss 10f ; wire estimate
.ends shaper
