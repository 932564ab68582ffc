.subckt pdet inp inn hold_p hold_n pd_hold pd_rst vcm ib vdd vss sense_p sense_n

* control inverters
xhold_bar_n pd_hold_b pd_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
xhold_bar_p pd_hold_b pd_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about twice the nfet width
xrst_bar_n pd_rst_b pd_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same size as xhold_bar_n
xrst_bar_p pd_rst_b pd_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same size as xhold_bar_p

* bias
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA unit, long for matching
xbias_copy pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA to the pmos reference
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.58 ps=41.58 ; wide for a low overdrive on the pmos tail copies

* error stage
* The p side compares inp with hold_p on an nmos pair and the n side compares inn with hold_n
* on a pmos pair, so each pair sits near the level of its own side and sees only the loop error.
* The hold sides of the pairs come in on sense_p and sense_n, which the channel ties to hold_p and
* hold_n, so a testbench can open the loop there.
xtail_n tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA
xsense_inp rise inp tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion for gm, lvt for headroom at 1.35 V
xsense_hold_p fall sense_p tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches its pair
xtail_p tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xsense_inn fold_inn inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; four times the nmos width for equal gm, so a held common-mode shift cancels
xsense_hold_n fold_hold_n sense_n tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches its pair
* fold the pmos pair onto the nmos pair drains, unity mirrors at 5 uA
xfold_inn fold_inn fold_inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA diode of the fold
xfold_inn_copy rise fold_inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unity copy of xfold_inn
xfold_hold_n fold_hold_n fold_hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as xfold_inn
xfold_hold_n_copy fall fold_hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unity copy of xfold_hold_n
xload_rise rise rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA, lvt keeps the nmos pair drains above 1.1 V, l=1 for copies within a few percent
xload_fall fall fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xload_rise
cwire_rise rise vss 20f ; wire estimate
cwire_fall fall vss 20f ; wire estimate

* cascode bias
* Each stack copies the diode it serves, so every cascoded copy sees the drain voltage of its diode.
* Copies that feed a node near their own diode level go without.
* Cascodes are w=5 l=0.5 (pmos) and w=2 l=0.5 (nmos), sized with the stack devices below.
xpcasc_diode pcasc_top pcasc_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as one branch load at half current
xpcasc_stack pcasc pcasc pcasc_top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the cascodes
xpcasc_sink pcasc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA
xncasc_diode ncasc_bottom ncasc_bottom vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as one half-branch diode
xncasc_stack ncasc ncasc ncasc_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the cascodes
xncasc_source ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 uA

* rectifiers
* Four nodes each take half the difference of the branch currents, and each diode passes only
* its own sign. Every hold driver mirrors its rectifier directly, so a node that stops conducting
* is pulled away by the error current at once. Sources are half of a branch load (5 uA at balance),
* sinks copy the half-branch diodes, and each rectifier diode is half of its hold driver.
xrise_half_src rise_half_src_c rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half of xload_rise, 5 uA at balance
xrise_half_src_casc rise_half pcasc rise_half_src_c vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the cascodes
xrise_half rise_half rise_half vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half-branch diode, 5 uA at balance
xfall_half_src fall_half_src_c fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half of xload_fall, 5 uA at balance
xfall_half_src_casc fall_half pcasc fall_half_src_c vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the cascodes
xfall_half fall_half fall_half vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half-branch diode, as xrise_half

* up, toward a larger held difference
xup_n_src up_n_src_c rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half a branch load, as xrise_half_src
xup_n_src_casc up_n pcasc up_n_src_c vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the cascodes
xup_n_sink up_n fall_half vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies the half-branch diode
xup_n_diode up_n up_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of xcharge_n
xup_p_src up_p fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half a branch load, uncascoded, so it copies about 8% low 0.27 V below vdd
xup_p_sink up_p_sink_c rise_half vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies the half-branch diode
xup_p_sink_casc up_p ncasc up_p_sink_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the cascodes
xup_p_diode up_p up_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half of xcharge_p
cwire_up_n up_n vss 10f ; wire estimate
cwire_up_p up_p vss 10f ; wire estimate
* A small steady pull on each up node turns it off within a few ns once the error reverses.
* Both modes see the same pull, so it moves the up threshold of tracking and peak mode alike.
xup_n_pull up_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 0.4 uA, set for 2 fC in the channel
xup_p_pull up_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=2 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; about 0.4 uA

* down, tracking only
* The down sources and sinks are 5% stronger on the blocking side, so the down path never
* conducts together with the up path and the held difference can rest between them.
xdown_p_src down_p_src_c fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half a branch load, as xfall_half_src
xdown_p_src_casc down_p pcasc down_p_src_c vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the cascodes
xdown_p_sink down_p rise_half vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; 5% over
xdown_p_diode down_p down_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of xdischarge_p
xdown_n_src down_n rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=1 ad=1.523 as=1.523 pd=11.08 ps=11.08 ; 5% over
xdown_n_sink down_n_sink_c fall_half vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies the half-branch diode
xdown_n_sink_casc down_n ncasc down_n_sink_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the cascodes
xdown_n_diode down_n down_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half of xdischarge_n
cwire_down_p down_p vss 10f ; wire estimate
cwire_down_n down_n vss 10f ; wire estimate
xdown_p_pull down_p ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 0.3 uA
xdown_n_pull down_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, pmos twin of xdown_p_pull

* hold drivers, twice the rectifier current, up to 20 uA
xcharge_p hold_p up_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; twice xup_p_diode
xcharge_n hold_n up_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xup_n_diode
xdischarge_p hold_p down_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xdown_p_diode
xdischarge_n hold_n down_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; twice xdown_n_diode

* slew boost
* A second rectifier pair with a 3 uA pull drives two more copies of each charging driver.
* It conducts only once the error current passes the pull, so the tracking loop and small peaks
* never see it. The bias falls to 7.4 uA at ss_cold, where 20 uA drivers on 1.4 pF left the top of
* the range slew limited.
xboost_n_src boost_n_src_c rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as the up sources
xboost_n_src_casc boost_n pcasc boost_n_src_c vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the cascodes
xboost_n_sink boost_n fall_half vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies the half-branch diode
xboost_n_diode boost_n boost_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one driver finger
xboost_n_pull boost_n ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; about 1.6 uA, above the tracking currents
cwire_boost_n boost_n vss 10f ; wire estimate
xboost_p_src boost_p fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as the up sources
xboost_p_sink boost_p_sink_c rise_half vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies the half-branch diode
xboost_p_sink_casc boost_p ncasc boost_p_sink_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the cascodes
xboost_p_diode boost_p boost_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; one driver finger
xboost_p_pull boost_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=13.58 ps=13.58 ; 3 uA
cwire_boost_p boost_p vss 10f ; wire estimate
* Each boost driver is two copies of its diode. A single device twice as wide falls in another
* model bin, which leaves the main pmos driver at 1.8 times and the nmos one at 2.1 times. The main
* drivers keep their single devices, because the 2 fC hold in the channel is set with them.
xboost_charge_p_a hold_p boost_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 6 uA at full slew, tt
xboost_charge_p_b hold_p boost_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; second copy
xboost_charge_n_a hold_n boost_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 6 uA at full slew, tt
xboost_charge_n_b hold_n boost_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second copy
xfreeze_boost_n boost_n pd_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the up switches
xfreeze_boost_p boost_p pd_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the up switches

* hold and peak switches
* The switches clamp the rectifier nodes, never the hold nodes, so no switch charge reaches a held peak.
xfreeze_n up_n pd_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks up to 5 uA of error current
xfreeze_p up_p pd_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same size as xfreeze_n
xpeak_p down_p pd_rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same size as xfreeze_n
xpeak_n down_n pd_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same size as xfreeze_p

* held common mode
* The loop runs only while tracking, and every output is clamped off in peak and hold mode,
* so a mismatch between its outputs can't droop a held peak. The 20 uA tail brings both holds back
* from a 1 V peak within 100 ns, when one sense device starts cut off.
xcm_tail cm_tail ib cm_off vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; about 20 uA
xcm_sw cm_off pd_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries the 20 uA tail
xcm_hold_p cm_sense hold_p cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion for loop gain
xcm_hold_n cm_sense hold_n cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xcm_hold_p
xcm_ref_a cm_ref vcm cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xcm_hold_p, one per hold node
xcm_ref_b cm_ref vcm cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second copy of xcm_ref_a
xcm_ref_load cm_ref cm_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the tail at balance
xcm_up_p hold_p cm_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unity copy of xcm_ref_load
xcm_up_n hold_n cm_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unity copy of xcm_ref_load
xcm_sense_load cm_sense cm_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xcm_ref_load
xcm_sense_copy cm_down cm_sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unity copy of xcm_sense_load
xcm_down cm_down cm_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode of the pull-down mirror
xcm_down_p hold_p cm_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unity copy of xcm_down
xcm_down_n hold_n cm_down vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unity copy of xcm_down
xcm_ref_off cm_ref pd_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch
xcm_down_off cm_down pd_rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch, as xcm_ref_off

* hold capacitors
* About 1.2 pF each with the 0.2 pF load. A smaller capacitor lets small peaks overshoot,
* a larger one leaves the 1 V peak slew limited.
xhold_cap_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; sized between small-peak overshoot and slew limit
xhold_cap_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; matches xhold_cap_p
cwire_hold_p hold_p vss 20f ; wire estimate
cwire_hold_n hold_n vss 20f ; wire estimate

.ends pdet
