.subckt bias ib_csa ib_rail ib_sh ib_pd ib_disc ifb ifb_fast vdd vss

* beta multiplier core
* Four unit nmos against one set the delta-vgs across the resistor. Every
* mirror device is cascoded, because the wide units' drain otherwise followed
* vdd and moved the current by 1.3% per 100 mV.
xn_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit, about 0.13 V overdrive at 10 uA
xn_wide_1 n_left nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four units
xn_wide_2 n_left nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four units
xn_wide_3 n_left nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four units
xn_wide_4 n_left nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four units
xr_degen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=25.6 ; sets 10 uA at tt
xn_wide_cas pcas ncas n_left vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; holds the wide drains near 0.2 V
xp_diode p_left core_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; low threshold leaves room for both cascodes at 1.71 V
xp_diode_cas core_left pcas p_left vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; as the output cascodes
xp_mirror p_right core_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matches the diode
xp_mirror_cas ncas pcas p_right vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; as the output cascodes

* start-up
* With no current the pmos gate sits at vdd and kick is pulled high, so the
* kick device drags the pmos gate down until nbias rises and turns it off.
xs_pull kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, about 1 uA
xs_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the weak pull once biased
xs_kick core_left kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; injects current when the core is dead
ckick kick vss 20f ; wire estimate

* cascode bias for the pmos outputs
* Both cascode gates are one resistor drop from their mirror's gate and carry
* no current of their own. pcas then falls with core_left when the core is
* dead, so the kick reaches the whole core through open cascodes.
xr_pcas core_left pcas vss sky130_fd_pr__res_high_po w=0.35 l=30 ; about 0.3 V, drain headroom of every pmos mirror device
xr_ncas ncas nbias vss sky130_fd_pr__res_high_po w=0.35 l=28 ; about 0.27 V, drain headroom of the nmos units

* reference outputs, 10 uA each, cascoded pmos sources
xp_csa a_csa core_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1:1
xc_csa ib_csa pcas a_csa vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode
xp_rail a_rail core_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1:1
xc_rail ib_rail pcas a_rail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode, holds the rail current against a vdd step
xp_sh a_sh core_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1:1
xc_sh ib_sh pcas a_sh vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode
xp_pd a_pd core_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1:1
xc_pd ib_pd pcas a_pd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode
xp_disc a_disc core_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 1:1
xc_disc ib_disc pcas a_disc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; cascode

* feedback currents, sunk and cascoded
xn_fast fast_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=4.35 l=2 ad=1.26 as=1.26 pd=9.28 ps=9.28 ; 0.435 of the unit, 3.8 uA at tt
xn_fast_cas ifb_fast ncas fast_mid vss sky130_fd_pr__nfet_01v8 w=4.35 l=1 ad=1.26 as=1.26 pd=9.28 ps=9.28 ; cascode
* A 1:250 ratio in one device would sit in another inversion level than the
* unit, so the 40 nA is taken from a chain of three narrow long devices.
xn_fb_1 fb_top nbias fb_1 vss sky130_fd_pr__nfet_01v8 w=0.51 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; chain of three, 0.51/24 in all
xn_fb_2 fb_1 nbias fb_2 vss sky130_fd_pr__nfet_01v8 w=0.51 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; chain of three
xn_fb_3 fb_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; chain of three
xn_fb_cas ifb ncas fb_top vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; cascode

.ends bias
