// ============================================================================
// dulna_reset_tb.sv     unknown outputs of dulna_cal after reset
// ============================================================================

`timescale 1ns / 1ps

module dulna_reset_tb;

    localparam int SCENARIOS     = 6;
    localparam int OUTPUTS       = 9;
    localparam int RESET_EDGES   = 9;
    localparam int CYCLE_LIMIT   = 40;

    // As in dulna_cal. The edges after release reach the third code of a
    // scan that starts with the release.
    localparam int SETTLE_CYCLES = 7;
    localparam int RELEASE_EDGES = 20 + 2 * SETTLE_CYCLES;

    localparam int UNKNOWN_INPUTS = 0;
    localparam int CLOCK_UNKNOWN  = 1;
    localparam int ENABLE_HIGH    = 2;
    localparam int OVERRIDE_HIGH  = 3;
    localparam int KNOWN_INPUTS   = 4;
    localparam int REQUEST_PD     = 5;

    function automatic string scenario_name(input int index);
        case (index)
            UNKNOWN_INPUTS: return "inputs unknown, clock running";
            CLOCK_UNKNOWN:  return "clock unknown until after release";
            ENABLE_HIGH:    return "enable high through reset";
            OVERRIDE_HIGH:  return "override high through reset";
            REQUEST_PD:     return "gain request and pd high through reset";
            default:        return "inputs known, clock running";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       late_clk;
    logic       rst_n;
    logic       enable        [SCENARIOS];
    logic       override_en   [SCENARIOS];
    logic [3:0] override_code [SCENARIOS];
    logic       above         [SCENARIOS];
    logic       gain_low_req  [SCENARIOS];
    logic       pd            [SCENARIOS];
    wire  [3:0] code          [SCENARIOS];
    wire        det_reset     [SCENARIOS];
    wire        track         [SCENARIOS];
    wire        strobe        [SCENARIOS];
    wire        done          [SCENARIOS];
    wire        gain_low      [SCENARIOS];

    // rst_n is driven from an initial block, not a declaration, so that its
    // fall from x at time zero is an edge that the registers see.
    initial rst_n = 1'b0;

    always #10 clk = ~clk;

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("error: time-out after %0d clock cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    // override_en is driven in every scenario. It selects the code without
    // the clock, so an unknown level there reaches the bank whatever the
    // reset does. enable, gain_low_req and pd are unknown in reset where
    // enable is, and driven low with it after the release.
    initial begin
        for (int index = 0; index < SCENARIOS; index++) begin
            enable[index]        = 1'bx;
            override_en[index]   = 1'b0;
            override_code[index] = 4'bxxxx;
            above[index]         = 1'bx;
            gain_low_req[index]  = 1'bx;
            pd[index]            = 1'bx;
        end

        enable[ENABLE_HIGH]          = 1'b1;
        gain_low_req[ENABLE_HIGH]    = 1'b0;
        pd[ENABLE_HIGH]              = 1'b0;
        override_en[OVERRIDE_HIGH]   = 1'b1;
        override_code[OVERRIDE_HIGH] = 4'd9;
        enable[KNOWN_INPUTS]         = 1'b0;
        override_code[KNOWN_INPUTS]  = 4'd0;
        above[KNOWN_INPUTS]          = 1'b0;
        gain_low_req[KNOWN_INPUTS]   = 1'b0;
        pd[KNOWN_INPUTS]             = 1'b0;
        enable[CLOCK_UNKNOWN]        = 1'b0;
        override_code[CLOCK_UNKNOWN] = 4'd0;
        above[CLOCK_UNKNOWN]         = 1'b0;
        gain_low_req[CLOCK_UNKNOWN]  = 1'b0;
        pd[CLOCK_UNKNOWN]            = 1'b0;
        enable[REQUEST_PD]           = 1'b1;
        override_code[REQUEST_PD]    = 4'd0;
        gain_low_req[REQUEST_PD]     = 1'b1;
        pd[REQUEST_PD]               = 1'b1;
    end

    // The comparator latch is unknown until its first strobe
    always @(posedge strobe[ENABLE_HIGH])
        above[ENABLE_HIGH] <= cycles % 3 == 0;

    // Oscillator not yet running in reset
    initial begin
        late_clk = 1'bx;
        wait (rst_n === 1'b1);
        #5 late_clk = 1'b0;
        forever #10 late_clk = ~late_clk;
    end

    // Icarus 13 loses the genvar of a loop whose port connections hold a
    // conditional expression, so the clock is chosen on a wire of its own.
    for (genvar g = 0; g < SCENARIOS; g++) begin : scenario
        wire clock = g == CLOCK_UNKNOWN ? late_clk : clk;

        dulna_cal dut (
            .clk           (clock),
            .rst_n         (rst_n),
            .enable        (enable[g]),
            .override_en   (override_en[g]),
            .override_code (override_code[g]),
            .above         (above[g]),
            .gain_low_req  (gain_low_req[g]),
            .pd            (pd[g]),
            .code          (code[g]),
            .det_reset     (det_reset[g]),
            .track         (track[g]),
            .strobe        (strobe[g]),
            .done          (done[g]),
            .gain_low      (gain_low[g])
        );
    end

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    logic [OUTPUTS-1:0] unknown [SCENARIOS];
    int                 samples = 0;

    function automatic logic [OUTPUTS-1:0] outputs_of(input int index);
        return {code[index], det_reset[index], track[index], strobe[index], done[index], gain_low[index]};
    endfunction

    function automatic string bit_name(input int position);
        case (position)
            8:       return "code[3]";
            7:       return "code[2]";
            6:       return "code[1]";
            5:       return "code[0]";
            4:       return "det_reset";
            3:       return "track";
            2:       return "strobe";
            1:       return "done";
            default: return "gain_low";
        endcase
    endfunction

    task automatic sample();
        logic [OUTPUTS-1:0] value;
        samples++;
        for (int index = 0; index < SCENARIOS; index++) begin
            value = outputs_of(index);
            for (int position = 0; position < OUTPUTS; position++)
                if ($isunknown(value[position]))
                    unknown[index][position] = 1'b1;
        end
    endtask

    // One sample 1 ns after each clock edge
    task automatic sample_edges(input int count);
        for (int edge_number = 0; edge_number < count; edge_number++) begin
            @(clk);
            #1 sample();
        end
    endtask

    initial begin
        int    total;
        int    count;
        string names;

        for (int index = 0; index < SCENARIOS; index++)
            unknown[index] = '0;
        #1 sample();
        sample_edges(RESET_EDGES);

        // Release between edges, away from both
        #6 rst_n = 1'b1;
        #1 sample();
        enable[UNKNOWN_INPUTS]       = 1'b0;
        gain_low_req[UNKNOWN_INPUTS] = 1'b0;
        pd[UNKNOWN_INPUTS]           = 1'b0;
        enable[OVERRIDE_HIGH]        = 1'b0;
        gain_low_req[OVERRIDE_HIGH]  = 1'b0;
        pd[OVERRIDE_HIGH]            = 1'b0;
        sample_edges(RELEASE_EDGES / 2);
        override_en[OVERRIDE_HIGH] = 1'b0;
        #1 sample();
        sample_edges(RELEASE_EDGES / 2);

        total = 0;
        for (int index = 0; index < SCENARIOS; index++) begin
            count = 0;
            names = "";
            for (int position = OUTPUTS - 1; position >= 0; position--)
                if (unknown[index][position]) begin
                    count++;
                    names = {names, " ", bit_name(position)};
                end
            total += count;
            if (count > 0)
                names = {":", names};
            $display("%s: %0d of %0d outputs unknown%s, code %0d, gain_low %b at the end",
                     scenario_name(index), count, OUTPUTS, names, code[index], gain_low[index]);
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
