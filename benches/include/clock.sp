* 40 MHz board clock, 1 ns edges, through 50 ohm into a clkbuf_4 on vddd
* the bench sets clock_start; every rising edge starts at clock_start plus whole periods

vclock clock_board 0 pulse(0 {vddd} {clock_start} 1n 1n 11.5n 25n)
rclock clock_board clock_pin 50
xclock_buffer clock_pin vssd vssd vddd vddd clock sky130_fd_sc_hd__clkbuf_4
