`timescale 1ns / 1ps

// rst_n starts low with no edge, as at power-on, so no flop sees a falling edge of rst_n
module readout_ctrl_power_on;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic trig  = 1'b0;
    logic pd_hold, pd_rst, valid, pileup, busy, csa_rst, fb_fast;

    readout_ctrl controller (.*);

endmodule
