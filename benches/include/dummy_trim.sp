* dummy code on the dtrim pins; dummy_code.sp or the deck defines dummy_code, and a deck
* without the channel include takes this file after dummy_code.sp

* chip-side buffers for dtrim, on the logic supply
vdtrim_logic dtrim_logic 0 {vddd}
vdtrim0_board dtrim0_board 0 {vddd*(floor(dummy_code/1) - 2*floor(dummy_code/2))}
vdtrim1_board dtrim1_board 0 {vddd*(floor(dummy_code/2) - 2*floor(dummy_code/4))}
vdtrim2_board dtrim2_board 0 {vddd*(floor(dummy_code/4) - 2*floor(dummy_code/8))}
vdtrim3_board dtrim3_board 0 {vddd*(floor(dummy_code/8) - 2*floor(dummy_code/16))}
vdtrim4_board dtrim4_board 0 {vddd*(floor(dummy_code/16) - 2*floor(dummy_code/32))}
xdtrim0_buffer dtrim0_board 0 0 dtrim_logic dtrim_logic dtrim0 sky130_fd_sc_hd__buf_2
xdtrim1_buffer dtrim1_board 0 0 dtrim_logic dtrim_logic dtrim1 sky130_fd_sc_hd__buf_2
xdtrim2_buffer dtrim2_board 0 0 dtrim_logic dtrim_logic dtrim2 sky130_fd_sc_hd__buf_2
xdtrim3_buffer dtrim3_board 0 0 dtrim_logic dtrim_logic dtrim3 sky130_fd_sc_hd__buf_2
xdtrim4_buffer dtrim4_board 0 0 dtrim_logic dtrim_logic dtrim4 sky130_fd_sc_hd__buf_2
