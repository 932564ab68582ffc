`timescale 1ns / 1ps

module readout_ctrl #(
    parameter int LATENCY   = 3,
    parameter int HOLD      = 8,
    parameter int RESET     = 4,
    parameter int CSA_RESET = 20,
    parameter int FAST      = 60
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trig,
    output logic pd_hold,
    output logic pd_rst,
    output logic valid,
    output logic pileup,
    output logic busy,
    output logic csa_rst,
    output logic fb_fast
);

    typedef enum logic [1:0] {IDLE, ARMED, HELD, TRACK} state_t;

    localparam int STARTUP_WIDTH = $clog2(CSA_RESET + FAST + 1);

    state_t      state;
    logic [3:0]  count;
    logic [STARTUP_WIDTH-1:0] startup;
    logic        caught;
    logic        catch_clear_n;
    logic        fell;
    logic        second;
    logic        pile_clear_n;
    logic [1:0]  trig_sync;
    logic [1:0]  pile_sync;
    logic [1:0]  low_cycles;

    // catch latch
    // Set by the raw trig while idle, so a pulse shorter than the synchronizer
    // keeps the detector in peak mode and still reaches the clock domain.
    always_ff @(posedge trig or negedge catch_clear_n) begin
        if (!catch_clear_n)
            caught <= 1'b0;
        else
            caught <= 1'b1;
    end

    // The state term beside rst_n is redundant in logic. While rst_n is held low from
    // power-on it stays unknown until the first clock edge resets the state, and that
    // gives the clear the falling edge that the flop needs in simulation. pile_clear_n
    // is written the same way.
    assign catch_clear_n = (rst_n || state != IDLE) && (state == IDLE);

    // second raw edge before the hold
    // Both flops run on trig itself, so two pulses shorter than a clock cycle
    // still leave a level for the synchronizer.
    always_ff @(negedge trig or negedge pile_clear_n) begin
        if (!pile_clear_n)
            fell <= 1'b0;
        else
            fell <= 1'b1;
    end

    always_ff @(posedge trig or negedge pile_clear_n) begin
        if (!pile_clear_n)
            second <= 1'b0;
        else
            second <= fell && !pd_hold;
    end

    assign pile_clear_n = (rst_n || state == TRACK) && (state != TRACK);

    // synchronizers, second flop only feeds logic
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trig_sync <= 2'b00;
            pile_sync <= 2'b00;
        end else begin
            trig_sync <= {trig_sync[0], trig | caught};
            pile_sync <= {pile_sync[0], second};
        end
    end

    // csa start-up phases
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            startup <= '0;
            csa_rst <= 1'b1;
            fb_fast <= 1'b0;
        end else begin
            if (startup != STARTUP_WIDTH'(CSA_RESET + FAST))
                startup <= startup + 1'b1;
            csa_rst <= (startup < STARTUP_WIDTH'(CSA_RESET - 1));
            fb_fast <= (startup >= STARTUP_WIDTH'(CSA_RESET - 1)) && (startup < STARTUP_WIDTH'(CSA_RESET + FAST - 1));
        end
    end

    // event sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            low_cycles <= '0;
            valid      <= 1'b0;
            pileup     <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (pile_sync[1] && (state == ARMED || state == HELD))
                pileup <= 1'b1;

            case (state)
                IDLE: begin
                    if (trig_sync[1]) begin
                        state  <= ARMED;
                        count  <= 4'(LATENCY - 1);
                        pileup <= pile_sync[1];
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
                        count      <= 4'(RESET - 1);
                        low_cycles <= '0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                TRACK: begin
                    if (count != 0)
                        count <= count - 1'b1;

                    // leave only after two synchronized low cycles, so an overload
                    // or a piled-up pulse never leaves a stale peak on the hold nodes
                    if (trig_sync[1])
                        low_cycles <= '0;
                    else if (low_cycles != 2'd2)
                        low_cycles <= low_cycles + 1'b1;

                    if (count == 0 && low_cycles == 2'd2 && !trig_sync[1])
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy    = (state != IDLE);
    assign pd_hold = (state == HELD);
    assign pd_rst  = !rst_n || (state == TRACK) || (state == IDLE && !trig && !caught);

endmodule
