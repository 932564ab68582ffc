`timescale 1ns / 1ps

module readout_ctrl #(
    parameter int LATENCY = 3,
    parameter int HOLD    = 8,
    parameter int RESET   = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trig,
    output logic pd_hold,
    output logic pd_rst,
    output logic valid,
    output logic pileup,
    output logic busy
);

    typedef enum logic [1:0] {IDLE, ARMED, HELD, TRACK} state_t;

    state_t      state;
    logic [3:0]  count;
    logic        caught;
    logic        caught_clear_n;
    logic        tracking;
    logic [1:0]  sync;
    logic        trig_sync;
    logic        trig_last;
    logic [1:0]  low_cycles;

    // raw trig sets this while idle, so a trigger shorter than the synchronizer
    // still keeps the detector in peak mode and is still seen by the clock domain
    always_ff @(posedge trig or negedge caught_clear_n) begin
        if (!caught_clear_n)
            caught <= 1'b0;
        else
            caught <= 1'b1;
    end

    // cleared from a flop of its own, never from a decode of the state
    assign caught_clear_n = rst_n && !tracking;

    // two-flop synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], trig | caught};
    end

    assign trig_sync = sync[1];

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            tracking   <= 1'b0;
            count      <= '0;
            trig_last  <= 1'b0;
            low_cycles <= '0;
            valid      <= 1'b0;
            pileup     <= 1'b0;
        end else begin
            trig_last <= sync[0];
            valid     <= 1'b0;
            tracking  <= 1'b0;

            if (state != IDLE && sync[0] && !trig_last)
                pileup <= 1'b1;

            case (state)
                IDLE: begin
                    if (trig_sync) begin
                        state  <= ARMED;
                        count  <= 4'(LATENCY - 1);
                        pileup <= 1'b0;
                    end
                end

                ARMED: begin
                    if (count == 0) begin
                        state <= HELD;
                        count <= 4'(HOLD - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                HELD: begin
                    if (count == 4'(HOLD / 2))
                        valid <= 1'b1;
                    if (count == 0) begin
                        state      <= TRACK;
                        tracking   <= 1'b1;
                        count      <= 4'(RESET - 1);
                        low_cycles <= '0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                TRACK: begin
                    tracking <= 1'b1;
                    if (count != 0)
                        count <= count - 1'b1;

                    // leave only after two synchronized low cycles, so an overload
                    // or a piled-up pulse never leaves a stale peak on the hold nodes
                    if (sync[0])
                        low_cycles <= '0;
                    else if (low_cycles != 2'd2)
                        low_cycles <= low_cycles + 1'b1;

                    if (count == 0 && low_cycles == 2'd2 && !sync[0]) begin
                        state    <= IDLE;
                        tracking <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // outputs
    assign busy    = (state != IDLE);
    assign pd_hold = (state == HELD);
    assign pd_rst  = !rst_n || (state == TRACK) || (state == IDLE && !trig && !caught);

endmodule
