.subckt csa_dummy replica_in det_ref dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 vss

* fixed part, 6 pF
xfixed0 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed1 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed2 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed3 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed4 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed5 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed6 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed7 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed8 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed9 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed10 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed11 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed12 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed13 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed14 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed15 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed16 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed17 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed18 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed19 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed20 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed21 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed22 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw
xfixed23 replica_in det_ref sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF at tt with the perimeter term and m3_dw

* trim group 0, 0.25 pF
xgroup0_unit0 replica_in plate0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xswitch0 plate0 dtrim0 det_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 390 ohm at tt, 542 ohm at ss, 85 C, so 0.10 to 0.14 ns on 0.25 pF; 1.8 fF of drain when open at tt

* trim group 1, 0.5 pF
xgroup1_unit0 replica_in plate1 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup1_unit1 replica_in plate1 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xswitch1 plate1 dtrim1 det_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 191 ohm at tt, 255 ohm at ss, 85 C, so 0.10 to 0.13 ns on 0.5 pF; 3.6 fF of drain when open at tt

* trim group 2, 1 pF
xgroup2_unit0 replica_in plate2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup2_unit1 replica_in plate2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup2_unit2 replica_in plate2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup2_unit3 replica_in plate2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xswitch2 plate2 dtrim2 det_ref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 95 ohm at tt, 126 ohm at ss, 85 C, so 0.10 to 0.13 ns on 1 pF; 7.4 fF of drain when open at tt

* trim group 3, 2 pF
xgroup3_unit0 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup3_unit1 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup3_unit2 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup3_unit3 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup3_unit4 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup3_unit5 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup3_unit6 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup3_unit7 replica_in plate3 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xswitch3 plate3 dtrim3 det_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 47 ohm at tt, 63 ohm at ss, 85 C, so 0.10 to 0.13 ns on 2 pF; 11 fF of drain when open at tt

* trim group 4, 4 pF
xgroup4_unit0 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit1 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit2 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit3 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit4 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit5 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit6 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit7 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit8 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit9 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit10 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit11 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit12 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit13 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit14 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xgroup4_unit15 replica_in plate4 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; 0.250 pF unit
xswitch4 plate4 dtrim4 det_ref vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 24 ohm at tt, 31 ohm at ss, 85 C, so 0.10 to 0.13 ns on 4 pF; 22 fF of drain when open at tt
.ends csa_dummy
