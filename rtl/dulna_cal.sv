// ============================================================================
// dulna_cal.sv          tank calibration state machine
// ============================================================================

`timescale 1ns / 1ps

module dulna_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       override_en,
    input  logic [3:0] override_code,
    input  logic       above,
    output logic [3:0] code,
    output logic       det_reset,
    output logic       track,
    output logic       strobe,
    output logic       done
);

    localparam logic [3:0] RESET_CODE = 4'd7;
    localparam logic [3:0] LAST_CODE  = 4'd15;
    localparam logic [1:0] PHASE_RESET  = 2'd0;
    localparam logic [1:0] PHASE_STROBE = 2'd2;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // Rising edge
    logic [1:0] enable_sync;
    logic [1:0] override_sync;
    logic       enable_seen;
    logic       scanning;
    logic [1:0] phase;
    logic [3:0] code_reg;
    logic [3:0] saved_code;
    logic       reset_rise;
    logic       strobe_rise;
    logic       track_rise;

    // Falling edge
    logic [3:0] best;
    logic       reset_fall;
    logic       strobe_fall;
    logic       track_fall;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Each pulse output is the XOR of one rising-edge and one falling-edge
    // flop. Only one of the two changes at any edge, so the XOR cannot glitch.
    assign det_reset = reset_rise  ^ reset_fall;
    assign strobe    = strobe_rise ^ strobe_fall;
    assign track     = track_rise  ^ track_fall;

    // The override bypasses the clock, so it also holds at a DC operating point
    assign code = override_en ? override_code : code_reg;

    // ------------------------------------------------------------------------
    // Sequence control, rising edge
    // ------------------------------------------------------------------------

    logic       start;
    logic       abort;
    logic       scanning_next;
    logic [1:0] phase_next;
    logic [3:0] code_next;
    logic [3:0] saved_next;
    logic       done_next;

    assign start = enable_sync[1] & ~enable_seen & ~override_sync[1];
    assign abort = scanning & (~enable_sync[1] | override_sync[1]);

    always_comb begin
        scanning_next = scanning;
        phase_next    = phase;
        code_next     = code_reg;
        saved_next    = saved_code;
        done_next     = done;

        if (start) begin
            scanning_next = 1'b1;
            phase_next    = PHASE_RESET;
            code_next     = 4'd0;
            saved_next    = code_reg;
            done_next     = 1'b0;
        end else if (abort) begin
            scanning_next = 1'b0;
            phase_next    = PHASE_RESET;
            code_next     = saved_code;
        end else if (scanning) begin
            if (phase != PHASE_STROBE) begin
                phase_next = phase + 2'd1;
            end else if (code_reg != LAST_CODE) begin
                phase_next = PHASE_RESET;
                code_next  = code_reg + 4'd1;
            end else begin
                scanning_next = 1'b0;
                phase_next    = PHASE_RESET;
                code_next     = best;
                done_next     = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync   <= 2'b00;
            override_sync <= 2'b00;
            enable_seen   <= 1'b0;
            scanning      <= 1'b0;
            phase         <= PHASE_RESET;
            code_reg      <= RESET_CODE;
            saved_code    <= RESET_CODE;
            done          <= 1'b0;
            reset_rise    <= 1'b1;
            strobe_rise   <= 1'b0;
            track_rise    <= 1'b0;
        end else begin
            enable_sync   <= {enable_sync[0], enable};
            override_sync <= {override_sync[0], override_en};
            enable_seen   <= enable_sync[1];
            scanning      <= scanning_next;
            phase         <= phase_next;
            code_reg      <= code_next;
            saved_code    <= saved_next;
            done          <= done_next;

            // Levels for the half cycle that this edge starts
            reset_rise  <= (~scanning_next | (phase_next == PHASE_RESET)) ^ reset_fall;
            strobe_rise <= (scanning_next & (phase_next == PHASE_STROBE)) ^ strobe_fall;
            track_rise  <= (scanning_next & (code_next == 4'd0)) ^ track_fall;
        end
    end

    // ------------------------------------------------------------------------
    // Decision, falling edge
    // ------------------------------------------------------------------------

    // above is read here without a synchroniser. The comparator resolves
    // during the strobe half cycle and its output latch holds the result
    // across this edge.
    logic keep;
    logic first_slot;

    assign keep       = scanning & (phase == PHASE_STROBE) & ((code_reg == 4'd0) | above);

    // Track stays high through the whole code-0 slot, because the hold node
    // starts from a stale level after idle and one half cycle is too short
    // to pull it in.
    assign first_slot = scanning & (code_reg == 4'd0);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            best        <= RESET_CODE;
            reset_fall  <= 1'b0;
            strobe_fall <= 1'b0;
            track_fall  <= 1'b0;
        end else begin
            if (keep)
                best <= code_reg;

            // Levels for the half cycle that this edge starts
            reset_fall  <= ~scanning ^ reset_rise;
            strobe_fall <= strobe_rise;
            track_fall  <= (keep | first_slot) ^ track_rise;
        end
    end

endmodule
