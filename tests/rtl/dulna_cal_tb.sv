// ============================================================================
// dulna_cal_tb.sv       self-checking testbench for dulna_cal
// ============================================================================

`timescale 1ns / 1ps

module dulna_cal_tb;

    localparam int HALF_NS       = 10;
    localparam int CYCLE_NS      = 20;
    localparam int SLOT_HALVES   = 6;
    localparam int SCAN_HALVES   = 16 * SLOT_HALVES;
    localparam int BUDGET_CYCLES = 51;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       override_en = 1'b0;
    logic [3:0] override_code = 4'd0;
    logic       above = 1'b0;
    logic [3:0] code;
    logic       det_reset;
    logic       track;
    logic       strobe;
    logic       done;

    dulna_cal dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .override_en   (override_en),
        .override_code (override_code),
        .above         (above),
        .code          (code),
        .det_reset     (det_reset),
        .track         (track),
        .strobe        (strobe),
        .done          (done)
    );

    always #(HALF_NS) clk = ~clk;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %0t ps  %s", $time, what);
        end
    endtask

    function automatic string outputs_text();
        return $sformatf("code=%0d det_reset=%b track=%b strobe=%b done=%b",
                         code, det_reset, track, strobe, done);
    endfunction

    // ------------------------------------------------------------------------
    // Detector, track-and-hold and comparator model
    // ------------------------------------------------------------------------

    // The held level takes the level of the code applied while track is
    // high. Code 0 is strobed against its own level, so it is only kept
    // because the logic keeps the first code unconditionally.
    int         level [16];
    int         held_level = 1000;
    int         strobes    = 0;
    logic [3:0] code_before;

    always @(posedge strobe) begin
        strobes++;
        above <= level[code] > held_level;
    end

    always @(posedge track) #1 held_level = level[code];

    // ------------------------------------------------------------------------
    // Timing probes
    // ------------------------------------------------------------------------

    realtime done_time;

    always @(posedge done) done_time = $realtime;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Samples both half cycles of a few clock periods
    task automatic check_idle(input logic [3:0] held_code, input string what);
        bit idle_ok = 1'b1;
        for (int half = 0; half < 8; half++) begin
            if (half % 2 == 0) @(negedge clk);
            else               @(posedge clk);
            #1;
            idle_ok &= code === held_code && det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0;
        end
        check(idle_ok, {what, ", ", outputs_text()});
    endtask

    // Steps a 16-bit LFSR and returns its low six bits
    logic [15:0] lfsr = 16'hace1;

    function automatic int next_level();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return int'({26'd0, lfsr[5:0]});
    endfunction

    // ------------------------------------------------------------------------
    // One full calibration against the table in level
    // ------------------------------------------------------------------------

    task automatic calibrate(input string name);
        int      expected;
        int      running;
        bit      kept [16];
        int      slot;
        int      phase;
        bit      trace_ok;
        realtime enable_edge;
        int      cycles;

        running  = level[0];
        expected = 0;
        kept[0]  = 1'b1;
        for (int k = 1; k < 16; k++) begin
            kept[k] = level[k] > running;
            if (kept[k]) begin
                running  = level[k];
                expected = k;
            end
        end

        held_level = 1000;
        strobes    = 0;

        // Enable changes just after a rising edge
        @(posedge clk);
        enable_edge = $realtime;
        #1 enable = 1'b1;

        // Synchroniser and start detection take three rising edges
        repeat (3) @(posedge clk);
        #1;

        // Half-cycle trace of the scan, sampled 1 ns after each edge
        trace_ok = 1'b1;
        for (int half = 0; half < SCAN_HALVES; half++) begin
            slot  = half / SLOT_HALVES;
            phase = half % SLOT_HALVES;
            if (code !== slot[3:0] || det_reset !== (phase == 0) || strobe !== (phase == 4) ||
                track !== (slot == 0 || (phase == 5 && kept[slot])) || done !== 1'b0) begin
                if (trace_ok)
                    $display("      %s: half cycle %0d (code %0d, phase %0d): %s",
                             name, half, slot, phase + 1, outputs_text());
                trace_ok = 1'b0;
            end
            if (half % 2 == 0) @(negedge clk);
            else               @(posedge clk);
            #1;
        end
        check(trace_ok, {name, ": half-cycle sequence of the scan"});

        // Best code applied with done on the next rising edge
        check(code === expected[3:0] && done === 1'b1,
              $sformatf("%s: final code %0d expected %0d, done=%b", name, code, expected, done));
        check(det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0,
              {name, ": idle outputs after done, ", outputs_text()});
        check(strobes == 16, $sformatf("%s: %0d strobes", name, strobes));

        cycles = int'((done_time - enable_edge) / CYCLE_NS);
        check(cycles == BUDGET_CYCLES && (done_time - enable_edge) == BUDGET_CYCLES * CYCLE_NS,
              $sformatf("%s: done %0d cycles after the enable edge", name, cycles));

        // Loop stays idle with the code held
        check_idle(expected[3:0], {name, ": idle on both edges after done"});
        wait_cycles(6);
        check(code === expected[3:0] && done === 1'b1 && det_reset === 1'b1 && strobes == 16,
              {name, ": idle after calibration, ", outputs_text()});

        enable = 1'b0;
        wait_cycles(4);
        check(code === expected[3:0] && done === 1'b1 && det_reset === 1'b1,
              {name, ": enable low holds the code, ", outputs_text()});
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    initial begin
        // Reset is asserted as a falling edge, because a two-state simulator
        // sees no edge on a reset that is low from time zero.
        #0.5 rst_n = 1'b0;
        #0.5;
        unknown_outputs = $countones({$isunknown(code), $isunknown(det_reset), $isunknown(track),
                                      $isunknown(strobe), $isunknown(done)});
        check(unknown_outputs == 0, {"reset: outputs known, ", outputs_text()});
        check(code === 4'd7 && det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0 && done === 1'b0,
              {"reset: code 7 and idle, ", outputs_text()});

        #(3 * CYCLE_NS + 4) rst_n = 1'b1;
        wait_cycles(6);
        check(code === 4'd7 && det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0 && done === 1'b0,
              {"after reset release: idle with code 7, ", outputs_text()});
        check_idle(4'd7, "after reset release: idle on both edges");

        // Override while idle takes effect without a clock edge
        @(posedge clk);
        #3 override_code = 4'd10;
        override_en = 1'b1;
        #0.5;
        check(code === 4'd10, {"override while idle: at once, ", outputs_text()});
        override_code = 4'd3;
        #0.5;
        check(code === 4'd3, {"override code change: at once, ", outputs_text()});

        // Enable while overridden starts no scan
        enable = 1'b1;
        strobes = 0;
        wait_cycles(20);
        check(strobes == 0 && det_reset === 1'b1 && track === 1'b0 && done === 1'b0 && code === 4'd3,
              {"enable under override: loop idle, ", outputs_text()});
        check_idle(4'd3, "enable under override: idle on both edges");
        enable = 1'b0;
        wait_cycles(4);
        #2 override_en = 1'b0;
        #0.5;
        check(code === 4'd7, {"override released: register code back at once, ", outputs_text()});
        wait_cycles(2);

        // Level tables
        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        calibrate("peak at code 9");

        level = '{50, 47, 44, 41, 38, 35, 32, 29, 26, 23, 20, 17, 14, 11, 8, 5};
        calibrate("largest at code 0");

        level = '{5, 8, 11, 14, 17, 20, 23, 26, 29, 32, 35, 38, 41, 44, 47, 50};
        calibrate("largest at code 15");

        level = '{10, 14, 20, 25, 33, 28, 21, 17, 22, 30, 31, 33, 12, 9, 7, 3};
        calibrate("equal peaks at codes 4 and 11");

        level = '{10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10};
        calibrate("flat table");

        for (int set = 0; set < 4; set++) begin
            for (int k = 0; k < 16; k++)
                level[k] = next_level();
            calibrate($sformatf("pseudo-random table %0d", set));
        end

        // Enable falling during a scan restores the code held before it
        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        @(posedge clk);
        code_before = code;
        #1 enable = 1'b1;
        wait_cycles(20);
        check(code !== code_before && done === 1'b0, {"abort: scan running, ", outputs_text()});
        enable = 1'b0;
        wait_cycles(4);
        strobes = 0;
        wait_cycles(10);
        check(code === code_before && done === 1'b0 && det_reset === 1'b1 && track === 1'b0 && strobes == 0,
              {"enable low during scan: idle with the earlier code, ", outputs_text()});

        // A new rising edge of enable calibrates again
        level = '{30, 12, 15, 8, 18, 20, 22, 25, 28, 21, 31, 26, 35, 18, 10, 5};
        calibrate("new calibration after abort");

        // Override during a scan stops the loop
        @(posedge clk);
        #1 enable = 1'b1;
        wait_cycles(25);
        #2 override_code = 4'd14;
        override_en = 1'b1;
        #0.5;
        check(code === 4'd14, {"override during scan: at once, ", outputs_text()});
        wait_cycles(3);
        strobes = 0;
        wait_cycles(10);
        check(strobes == 0 && det_reset === 1'b1 && track === 1'b0 && done === 1'b0,
              {"override during scan: loop idle, ", outputs_text()});
        #2 override_en = 1'b0;
        #0.5;
        check(code === 4'd12, {"override released after abort: earlier code, ", outputs_text()});
        enable = 1'b0;
        wait_cycles(4);

        // Reset during a scan acts at once
        @(posedge clk);
        #1 enable = 1'b1;
        wait_cycles(30);
        #4 rst_n = 1'b0;
        #0.5;
        check(code === 4'd7 && det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0 && done === 1'b0,
              {"reset during scan: at once, ", outputs_text()});

        // Enable already high when reset is released starts a scan
        wait_cycles(2);
        #3 rst_n = 1'b1;
        wait_cycles(BUDGET_CYCLES + 2);
        check(code === 4'd12 && done === 1'b1, {"enable high through reset: calibrated, ", outputs_text()});
        enable = 1'b0;
        wait_cycles(2);

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #200us;
        $display("FAIL  time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
