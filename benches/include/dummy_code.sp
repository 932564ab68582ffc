* The dummy code is taken from an own 10 pF array of the dummy's unit, measured at the corner with one ac
* point. The code whose dummy lies nearest the 10 pF detector is left in dummy_code for the dtrim buffers.
* An open group still reaches det_ref and vss through its switch's drain and its plate's wiring, in series with
* the group, so both are counted. The wiring figures are the extracted pair's, with the coupling between two
* plates counted as to ground.

.param dummy_code = 0

* measurement array, forty units
vdummy_array dummy_array 0 dc 0 ac 1
xdummy_array0 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array1 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array2 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array3 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array4 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array5 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array6 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array7 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array8 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array9 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array10 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array11 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array12 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array13 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array14 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array15 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array16 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array17 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array18 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array19 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array20 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array21 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array22 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array23 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array24 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array25 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array26 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array27 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array28 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array29 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array30 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array31 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array32 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array33 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array34 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array35 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array36 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array37 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array38 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out
xdummy_array39 dummy_array 0 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 ; the dummy's unit, forty so that mismatch averages out

* open switches, one of each size, drains probed
vdummy_drain0 dummy_drain0 0 dc 0 ac 1
xdummy_switch0 dummy_drain0 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xswitch0 of the dummy
vdummy_drain1 dummy_drain1 0 dc 0 ac 1
xdummy_switch1 dummy_drain1 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xswitch1 of the dummy
vdummy_drain2 dummy_drain2 0 dc 0 ac 1
xdummy_switch2 dummy_drain2 0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xswitch2 of the dummy
vdummy_drain3 dummy_drain3 0 dc 0 ac 1
xdummy_switch3 dummy_drain3 0 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; as xswitch3 of the dummy
vdummy_drain4 dummy_drain4 0 dc 0 ac 1
xdummy_switch4 dummy_drain4 0 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; as xswitch4 of the dummy

.control
ac lin 1 1meg 1meg
let dummy_unit_ff = imag(-i(vdummy_array))/(2*pi*1meg)*1e15/40

* wiring of the drawn array: replica_in to det_ref, then each group's plate to replica_in and to the rest
let dummy_wire_ff = 68
let dummy_group0_ff = 1*dummy_unit_ff + 2.2
let dummy_group1_ff = 2*dummy_unit_ff + 4.5
let dummy_group2_ff = 4*dummy_unit_ff + 8.9
let dummy_group3_ff = 8*dummy_unit_ff + 18.4
let dummy_group4_ff = 16*dummy_unit_ff + 36.6
let dummy_open0_ff = imag(-i(vdummy_drain0))/(2*pi*1meg)*1e15 + 24
let dummy_open1_ff = imag(-i(vdummy_drain1))/(2*pi*1meg)*1e15 + 50
let dummy_open2_ff = imag(-i(vdummy_drain2))/(2*pi*1meg)*1e15 + 74
let dummy_open3_ff = imag(-i(vdummy_drain3))/(2*pi*1meg)*1e15 + 160
let dummy_open4_ff = imag(-i(vdummy_drain4))/(2*pi*1meg)*1e15 + 219

* every code, the error against the 10 pF detector
let dummy_best = 0
let dummy_best_error = 1e6
let dummy_try = 0
repeat 32
  let dummy_total_ff = 24*dummy_unit_ff + dummy_wire_ff
  let dummy_bit = floor(dummy_try/1) - 2*floor(dummy_try/2)
  let dummy_total_ff = dummy_total_ff + dummy_bit*dummy_group0_ff + (1 - dummy_bit)*dummy_group0_ff*dummy_open0_ff/(dummy_group0_ff + dummy_open0_ff)
  let dummy_bit = floor(dummy_try/2) - 2*floor(dummy_try/4)
  let dummy_total_ff = dummy_total_ff + dummy_bit*dummy_group1_ff + (1 - dummy_bit)*dummy_group1_ff*dummy_open1_ff/(dummy_group1_ff + dummy_open1_ff)
  let dummy_bit = floor(dummy_try/4) - 2*floor(dummy_try/8)
  let dummy_total_ff = dummy_total_ff + dummy_bit*dummy_group2_ff + (1 - dummy_bit)*dummy_group2_ff*dummy_open2_ff/(dummy_group2_ff + dummy_open2_ff)
  let dummy_bit = floor(dummy_try/8) - 2*floor(dummy_try/16)
  let dummy_total_ff = dummy_total_ff + dummy_bit*dummy_group3_ff + (1 - dummy_bit)*dummy_group3_ff*dummy_open3_ff/(dummy_group3_ff + dummy_open3_ff)
  let dummy_bit = floor(dummy_try/16) - 2*floor(dummy_try/32)
  let dummy_total_ff = dummy_total_ff + dummy_bit*dummy_group4_ff + (1 - dummy_bit)*dummy_group4_ff*dummy_open4_ff/(dummy_group4_ff + dummy_open4_ff)
  if abs(dummy_total_ff - 10000) < dummy_best_error
    let dummy_best = dummy_try
    let dummy_best_error = abs(dummy_total_ff - 10000)
    let dummy_expected_pf = dummy_total_ff/1000
  end
  let dummy_try = dummy_try + 1
end
set dummy_code_value = "$&dummy_best"
alterparam dummy_code = $dummy_code_value
reset
let dummy_code = dummy_best
let dummy_unit_pf = dummy_unit_ff/1000
print dummy_code dummy_expected_pf dummy_unit_pf
.endc
