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
    input  logic       gain_low_req,
    input  logic       pd,
    output logic [3:0] code,
    output logic       det_reset,
    output logic       track,
    output logic       strobe,
    output logic       done,
    output logic       gain_low
);

    localparam logic [3:0] RESET_CODE = 4'd7;
    localparam logic [3:0] LAST_CODE  = 4'd15;
    localparam logic [1:0] PHASE_RESET  = 2'd0;
    localparam logic [1:0] PHASE_STROBE = 2'd2;

    // Whole clock cycles in high gain before the slot of code 0, with the
    // detector out of reset, so that code 0 is not sampled on a moving bias
    localparam int SETTLE_CYCLES = 7;
    localparam int SETTLE_BITS   = $clog2(SETTLE_CYCLES + 1);
    localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(SETTLE_CYCLES - 1);

    // Whole clock cycles after the synchronised pd falls during which enable
    // is still ignored, while the analog core wakes up
    localparam int WAKE_CYCLES = 75;
    localparam int WAKE_BITS   = $clog2(WAKE_CYCLES + 1);
    localparam logic [WAKE_BITS-1:0] WAKE_COUNT = WAKE_BITS'(WAKE_CYCLES);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // Rising edge
    logic [1:0]             enable_sync;
    logic [1:0]             override_sync;
    logic [1:0]             gain_sync;
    logic [1:0]             pd_sync;
    logic [WAKE_BITS-1:0]   wake_count;
    logic                   enable_seen;
    logic                   settling;
    logic [SETTLE_BITS-1:0] settle_count;
    logic                   scanning;
    logic [1:0]             phase;
    logic [3:0]             code_reg;
    logic [3:0]             saved_code;
    logic                   reset_rise;
    logic                   strobe_rise;
    logic                   track_rise;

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

    logic                   blocked;
    logic                   start;
    logic                   abort;
    logic                   settling_next;
    logic [SETTLE_BITS-1:0] settle_next;
    logic                   scanning_next;
    logic [1:0]             phase_next;
    logic [3:0]             code_next;
    logic [3:0]             saved_next;
    logic                   done_next;
    logic                   seen_next;

    // Enable is ignored while pd is high and for WAKE_CYCLES after it falls.
    // The edge detector takes no rising edge while blocked, so the edge is
    // deferred: an enable still high when the block ends starts a
    // calibration then, and a pulse that ends inside the block is lost. An
    // enable held high through pd is no new edge, so after a pd abort
    // enable must fall and rise again.
    assign blocked   = pd_sync[1] | (wake_count != '0);
    assign seen_next = blocked ? (enable_seen & enable_sync[1]) : enable_sync[1];

    assign start = enable_sync[1] & ~enable_seen & ~override_sync[1] & ~blocked;
    assign abort = (settling | scanning) & (~enable_sync[1] | override_sync[1] | pd_sync[1]);

    always_comb begin
        settling_next = settling;
        settle_next   = settle_count;
        scanning_next = scanning;
        phase_next    = phase;
        code_next     = code_reg;
        saved_next    = saved_code;
        done_next     = done;

        if (start) begin
            settling_next = 1'b1;
            settle_next   = SETTLE_LAST;
            saved_next    = code_reg;
            done_next     = 1'b0;
        end else if (abort) begin
            settling_next = 1'b0;
            scanning_next = 1'b0;
            phase_next    = PHASE_RESET;
            code_next     = saved_code;
        end else if (settling) begin
            if (settle_count != '0) begin
                settle_next = settle_count - 1'b1;
            end else begin
                settling_next = 1'b0;
                scanning_next = 1'b1;
                phase_next    = PHASE_RESET;
                code_next     = 4'd0;
            end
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
            gain_sync     <= 2'b00;
            pd_sync       <= 2'b00;
            wake_count    <= '0;
            enable_seen   <= 1'b0;
            settling      <= 1'b0;
            settle_count  <= '0;
            scanning      <= 1'b0;
            phase         <= PHASE_RESET;
            code_reg      <= RESET_CODE;
            saved_code    <= RESET_CODE;
            done          <= 1'b0;
            gain_low      <= 1'b0;
            reset_rise    <= 1'b1;
            strobe_rise   <= 1'b0;
            track_rise    <= 1'b0;
        end else begin
            enable_sync   <= {enable_sync[0], enable};
            override_sync <= {override_sync[0], override_en};
            gain_sync     <= {gain_sync[0], gain_low_req};
            pd_sync       <= {pd_sync[0], pd};
            enable_seen   <= seen_next;
            settling      <= settling_next;
            settle_count  <= settle_next;
            scanning      <= scanning_next;
            phase         <= phase_next;
            code_reg      <= code_next;
            saved_code    <= saved_next;
            done          <= done_next;

            if (pd_sync[1])
                wake_count <= WAKE_COUNT;
            else if (wake_count != '0)
                wake_count <= wake_count - 1'b1;

            // High gain from the edge that starts a calibration to the edge
            // that ends it
            gain_low <= gain_sync[1] & ~settling_next & ~scanning_next;

            // Levels for the half cycle that this edge starts. det_reset is
            // low through the settle phase, so the detector wakes up there.
            reset_rise  <= ((~settling_next & ~scanning_next) |
                            (scanning_next & (phase_next == PHASE_RESET))) ^ reset_fall;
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
            reset_fall  <= ~(settling | scanning) ^ reset_rise;
            strobe_fall <= strobe_rise;
            track_fall  <= (keep | first_slot) ^ track_rise;
        end
    end

endmodule
