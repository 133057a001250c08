// ============================================================================
// dulna_cal_tb.sv       self-checking testbench for dulna_cal
// ============================================================================

`timescale 1ns / 1ps

module dulna_cal_tb;

    localparam int HALF_NS       = 10;
    localparam int CYCLE_NS      = 20;
    localparam int SLOT_HALVES   = 6;
    localparam int SCAN_HALVES   = 16 * SLOT_HALVES;

    // As in dulna_cal
    localparam int SETTLE_CYCLES = 7;
    localparam int WAKE_CYCLES   = 75;

    // Synchroniser and start, settle phase, 16 codes of three cycles
    localparam int START_CYCLES  = 3;
    localparam int BUDGET_CYCLES = START_CYCLES + SETTLE_CYCLES + 48;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       override_en = 1'b0;
    logic [3:0] override_code = 4'd0;
    logic       above = 1'b0;
    logic       gain_low_req = 1'b0;
    logic       pd = 1'b0;
    logic [3:0] code;
    logic       det_reset;
    logic       track;
    logic       strobe;
    logic       done;
    logic       gain_low;

    dulna_cal dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .override_en   (override_en),
        .override_code (override_code),
        .above         (above),
        .gain_low_req  (gain_low_req),
        .pd            (pd),
        .code          (code),
        .det_reset     (det_reset),
        .track         (track),
        .strobe        (strobe),
        .done          (done),
        .gain_low      (gain_low)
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
        return $sformatf("code=%0d det_reset=%b track=%b strobe=%b done=%b gain_low=%b",
                         code, det_reset, track, strobe, done, gain_low);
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

    int expected_code;
    bit kept_code [16];

    // The code that the table in level must give, and the codes kept on the way
    task automatic plan_table();
        int running;
        running       = level[0];
        expected_code = 0;
        kept_code[0]  = 1'b1;
        for (int k = 1; k < 16; k++) begin
            kept_code[k] = level[k] > running;
            if (kept_code[k]) begin
                running       = level[k];
                expected_code = k;
            end
        end
    endtask

    // Follows one calibration from 1 ns after the rising edge that starts
    // it: the settle phase with the earlier code held, det_reset low and
    // high gain, the 16 code slots, then done with the best code. request is
    // the level of gain_low_req throughout.
    task automatic follow_calibration(input string name, input logic [3:0] held_code, input bit request,
                                      input realtime start_edge);
        int  slot;
        int  phase;
        bit  settle_ok;
        bit  trace_ok;

        plan_table();
        held_level = 1000;
        strobes    = 0;

        settle_ok = 1'b1;
        for (int half = 0; half < 2 * SETTLE_CYCLES; half++) begin
            if (code !== held_code || det_reset !== 1'b0 || track !== 1'b0 || strobe !== 1'b0 ||
                done !== 1'b0 || gain_low !== 1'b0) begin
                if (settle_ok)
                    $display("      %s: settle half cycle %0d: %s", name, half, outputs_text());
                settle_ok = 1'b0;
            end
            if (half % 2 == 0) @(negedge clk);
            else               @(posedge clk);
            #1;
        end
        check(settle_ok, $sformatf("%s: settle phase of %0d cycles with code %0d held, det_reset low, high gain",
                                   name, SETTLE_CYCLES, held_code));

        // Half-cycle trace of the scan, sampled 1 ns after each edge
        trace_ok = 1'b1;
        for (int half = 0; half < SCAN_HALVES; half++) begin
            slot  = half / SLOT_HALVES;
            phase = half % SLOT_HALVES;
            if (code !== slot[3:0] || det_reset !== (phase == 0) || strobe !== (phase == 4) ||
                track !== (slot == 0 || (phase == 5 && kept_code[slot])) || done !== 1'b0 ||
                gain_low !== 1'b0) begin
                if (trace_ok)
                    $display("      %s: half cycle %0d (code %0d, phase %0d): %s",
                             name, half, slot, phase + 1, outputs_text());
                trace_ok = 1'b0;
            end
            if (half % 2 == 0) @(negedge clk);
            else               @(posedge clk);
            #1;
        end
        check(trace_ok, {name, ": half-cycle sequence of the scan in high gain"});

        // Best code applied with done on the next rising edge, and gain_low
        // back to the request on the same edge
        check(code === expected_code[3:0] && done === 1'b1,
              $sformatf("%s: final code %0d expected %0d, done=%b", name, code, expected_code, done));
        check(gain_low === request, $sformatf("%s: gain_low back to the request (%b) with done, %s",
                                              name, request, outputs_text()));
        check(det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0,
              {name, ": idle outputs after done, ", outputs_text()});
        check(strobes == 16, $sformatf("%s: %0d strobes", name, strobes));
        check(done_time - start_edge == (BUDGET_CYCLES - START_CYCLES) * CYCLE_NS,
              $sformatf("%s: done %0.1f ns after the start edge, expected %0d", name,
                        done_time - start_edge, (BUDGET_CYCLES - START_CYCLES) * CYCLE_NS));
    endtask

    // Sets the request and waits until gain_low has followed it
    task automatic set_request(input bit request);
        @(posedge clk);
        #1 gain_low_req = request;
        wait_cycles(4);
    endtask

    task automatic calibrate(input string name, input bit request);
        realtime    enable_edge;
        realtime    start_edge;
        logic [3:0] held_code;
        int         cycles;

        set_request(request);
        check(gain_low === request, $sformatf("%s: gain_low follows the request (%b) before enable, %s",
                                              name, request, outputs_text()));
        held_code = code;

        // Enable changes just after a rising edge
        @(posedge clk);
        enable_edge = $realtime;
        #1 enable = 1'b1;

        // The synchroniser takes two rising edges, and the third starts the
        // calibration. gain_low follows the request until that edge.
        repeat (START_CYCLES - 1) @(posedge clk);
        #1;
        check(det_reset === 1'b1 && gain_low === request && code === held_code,
              {name, ": idle until the start edge, ", outputs_text()});
        @(posedge clk);
        start_edge = $realtime;
        #1;
        follow_calibration(name, held_code, request, start_edge);

        cycles = int'((done_time - enable_edge) / CYCLE_NS);
        check(cycles == BUDGET_CYCLES && (done_time - enable_edge) == BUDGET_CYCLES * CYCLE_NS,
              $sformatf("%s: done %0d cycles after the enable edge, expected %0d", name, cycles,
                        BUDGET_CYCLES));

        // Loop stays idle with the code held
        check_idle(expected_code[3:0], {name, ": idle on both edges after done"});
        wait_cycles(6);
        check(code === expected_code[3:0] && done === 1'b1 && det_reset === 1'b1 && strobes == 16 &&
              gain_low === request,
              {name, ": idle after calibration, ", outputs_text()});

        enable = 1'b0;
        wait_cycles(4);
        check(code === expected_code[3:0] && done === 1'b1 && det_reset === 1'b1,
              {name, ": enable low holds the code, ", outputs_text()});
    endtask

    // Raises pd just after a rising edge and lowers it after the given
    // number of cycles, just after a rising edge. Returns the time of that
    // edge; the last blocked edge is WAKE_CYCLES + 2 rising edges later.
    task automatic pd_pulse(input int cycles, output realtime fall_edge);
        @(posedge clk);
        #1 pd = 1'b1;
        repeat (cycles) @(posedge clk);
        fall_edge = $realtime;
        #1 pd = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    initial begin
        realtime    fall_edge;
        realtime    start_edge;
        logic [3:0] held_code;
        logic       held_done;

        // Reset is asserted as a falling edge, because a two-state simulator
        // sees no edge on a reset that is low from time zero.
        #0.5 rst_n = 1'b0;
        #0.5;
        unknown_outputs = $countones({$isunknown(code), $isunknown(det_reset), $isunknown(track),
                                      $isunknown(strobe), $isunknown(done), $isunknown(gain_low)});
        check(unknown_outputs == 0, {"reset: outputs known, ", outputs_text()});
        check(code === 4'd7 && det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0 && done === 1'b0 &&
              gain_low === 1'b0,
              {"reset: code 7, idle and high gain, ", outputs_text()});

        #(3 * CYCLE_NS + 4) rst_n = 1'b1;
        wait_cycles(6);
        check(code === 4'd7 && det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0 && done === 1'b0 &&
              gain_low === 1'b0,
              {"after reset release: idle with code 7, ", outputs_text()});
        check_idle(4'd7, "after reset release: idle on both edges");

        // gain_low follows the request through two flops and its own, so it
        // changes on the third rising edge after the request
        @(posedge clk);
        #1 gain_low_req = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(gain_low === 1'b0, {"request high: gain_low low after two edges, ", outputs_text()});
        @(posedge clk);
        #1;
        check(gain_low === 1'b1 && code === 4'd7 && det_reset === 1'b1 && done === 1'b0,
              {"request high: gain_low high on the third edge, loop idle, ", outputs_text()});
        @(negedge clk);
        #1;
        check(gain_low === 1'b1, {"request high: gain_low held at the falling edge, ", outputs_text()});
        @(posedge clk);
        #1 gain_low_req = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        check(gain_low === 1'b1, {"request low: gain_low high after two edges, ", outputs_text()});
        @(posedge clk);
        #1;
        check(gain_low === 1'b0, {"request low: gain_low low on the third edge, ", outputs_text()});

        // A request shorter than one cycle may or may not pass the
        // synchroniser, but it never leaves gain_low unknown
        @(posedge clk);
        #3 gain_low_req = 1'b1;
        #4 gain_low_req = 1'b0;
        wait_cycles(5);
        check(gain_low === 1'b0, {"short request: gain_low low again, ", outputs_text()});

        // Override while idle takes effect without a clock edge
        @(posedge clk);
        #3 override_code = 4'd10;
        override_en = 1'b1;
        #0.5;
        check(code === 4'd10, {"override while idle: at once, ", outputs_text()});
        override_code = 4'd3;
        #0.5;
        check(code === 4'd3, {"override code change: at once, ", outputs_text()});

        // Enable while overridden starts no scan, and gain_low keeps
        // following the request
        set_request(1'b1);
        check(gain_low === 1'b1, {"request under override: gain_low high, ", outputs_text()});
        enable = 1'b1;
        strobes = 0;
        wait_cycles(20);
        check(strobes == 0 && det_reset === 1'b1 && track === 1'b0 && done === 1'b0 && code === 4'd3 &&
              gain_low === 1'b1,
              {"enable under override: loop idle, request followed, ", outputs_text()});
        check_idle(4'd3, "enable under override: idle on both edges");
        enable = 1'b0;
        set_request(1'b0);
        check(gain_low === 1'b0, {"request dropped under override: gain_low low, ", outputs_text()});
        #2 override_en = 1'b0;
        #0.5;
        check(code === 4'd7, {"override released: register code back at once, ", outputs_text()});
        wait_cycles(2);

        // Level tables
        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        calibrate("peak at code 9", 1'b0);

        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        calibrate("peak at code 9, low gain requested", 1'b1);

        level = '{50, 47, 44, 41, 38, 35, 32, 29, 26, 23, 20, 17, 14, 11, 8, 5};
        calibrate("largest at code 0", 1'b0);

        level = '{5, 8, 11, 14, 17, 20, 23, 26, 29, 32, 35, 38, 41, 44, 47, 50};
        calibrate("largest at code 15, low gain requested", 1'b1);

        level = '{10, 14, 20, 25, 33, 28, 21, 17, 22, 30, 31, 33, 12, 9, 7, 3};
        calibrate("equal peaks at codes 4 and 11", 1'b0);

        level = '{10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10};
        calibrate("flat table", 1'b0);

        for (int set = 0; set < 4; set++) begin
            for (int k = 0; k < 16; k++)
                level[k] = next_level();
            calibrate($sformatf("pseudo-random table %0d", set), set[0]);
        end

        // Enable falling during a scan restores the code held before it
        set_request(1'b0);
        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        @(posedge clk);
        held_code = code;
        #1 enable = 1'b1;
        wait_cycles(20 + SETTLE_CYCLES);
        check(code !== held_code && done === 1'b0, {"abort: scan running, ", outputs_text()});
        enable = 1'b0;
        wait_cycles(4);
        strobes = 0;
        wait_cycles(10);
        check(code === held_code && done === 1'b0 && det_reset === 1'b1 && track === 1'b0 && strobes == 0,
              {"enable low during scan: idle with the earlier code, ", outputs_text()});

        // A new rising edge of enable calibrates again
        level = '{30, 12, 15, 8, 18, 20, 22, 25, 28, 21, 31, 26, 35, 18, 10, 5};
        calibrate("new calibration after abort", 1'b0);

        // Enable falling during the settle phase ends it at the third edge
        set_request(1'b1);
        @(posedge clk);
        held_code = code;
        #1 enable = 1'b1;
        wait_cycles(START_CYCLES + 2);
        check(det_reset === 1'b0 && gain_low === 1'b0 && code === held_code && done === 1'b0,
              {"enable drop in the settle phase: settling, ", outputs_text()});
        enable = 1'b0;
        strobes = 0;
        repeat (2) @(posedge clk);
        #1;
        check(det_reset === 1'b0 && gain_low === 1'b0,
              {"enable drop in the settle phase: still settling after two edges, ", outputs_text()});
        @(posedge clk);
        #1;
        check(det_reset === 1'b1 && gain_low === 1'b1 && code === held_code && done === 1'b0,
              {"enable drop in the settle phase: idle on the third edge, request followed, ", outputs_text()});
        wait_cycles(SETTLE_CYCLES + 10);
        check(strobes == 0 && track === 1'b0 && det_reset === 1'b1 && code === held_code && done === 1'b0,
              {"enable drop in the settle phase: no scan, ", outputs_text()});
        set_request(1'b0);

        // Override during a scan stops the loop
        @(posedge clk);
        #1 enable = 1'b1;
        wait_cycles(25 + SETTLE_CYCLES);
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

        // --------------------------------------------------------------------
        // Power-down
        // --------------------------------------------------------------------

        // Enable during pd starts nothing, and the pulse is lost when it
        // ends before pd does. gain_low keeps following the request.
        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        calibrate("calibration before power-down", 1'b0);
        held_code = code;
        held_done = done;
        strobes = 0;
        @(posedge clk);
        #1 pd = 1'b1;
        wait_cycles(4);
        @(posedge clk);
        #1 enable = 1'b1;
        gain_low_req = 1'b1;
        wait_cycles(20);
        check(strobes == 0 && det_reset === 1'b1 && track === 1'b0 && code === held_code && done === held_done,
              {"enable during pd: no calibration, ", outputs_text()});
        check(gain_low === 1'b1, {"request during pd: gain_low follows, ", outputs_text()});
        enable = 1'b0;
        wait_cycles(4);
        pd_pulse(1, fall_edge);
        wait_cycles(WAKE_CYCLES + 20);
        check(strobes == 0 && det_reset === 1'b1 && code === held_code && done === held_done,
              {"enable pulse inside pd: lost, no calibration after the wake count, ", outputs_text()});
        set_request(1'b0);

        // Enable that rises during the wake count and stays high starts the
        // calibration on the first edge after the count
        level = '{20, 12, 15, 8, 18, 40, 22, 25, 28, 30, 31, 26, 35, 18, 10, 5};
        held_code = code;
        pd_pulse(6, fall_edge);
        repeat (20) @(posedge clk);
        #1 enable = 1'b1;
        gain_low_req = 1'b1;
        repeat (WAKE_CYCLES + 2 - 20) @(posedge clk);
        #1;
        check($realtime - fall_edge == (WAKE_CYCLES + 2) * CYCLE_NS + 1 && det_reset === 1'b1 &&
              code === held_code && done === 1'b1 && gain_low === 1'b1,
              $sformatf("enable in the wake count: idle %0d edges after pd falls, %s", WAKE_CYCLES + 2,
                        outputs_text()));
        @(posedge clk);
        start_edge = $realtime;
        #1;
        check(det_reset === 1'b0 && gain_low === 1'b0 && done === 1'b0,
              $sformatf("enable in the wake count: deferred start %0d edges after pd falls, %s",
                        WAKE_CYCLES + 3, outputs_text()));
        follow_calibration("deferred calibration", held_code, 1'b1, start_edge);
        wait_cycles(4);

        // Enable high before pd, dropped and raised again during pd, is a
        // new edge: it starts a calibration on the first edge after the count
        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        held_code = code;
        @(posedge clk);
        #1 pd = 1'b1;
        wait_cycles(4);
        enable = 1'b0;
        wait_cycles(4);
        enable = 1'b1;
        wait_cycles(4);
        @(posedge clk);
        fall_edge = $realtime;
        #1 pd = 1'b0;
        repeat (WAKE_CYCLES + 2) @(posedge clk);
        #1;
        check(det_reset === 1'b1 && code === held_code && done === 1'b1,
              {"enable raised again during pd: idle until the count ends, ", outputs_text()});
        @(posedge clk);
        start_edge = $realtime;
        #1;
        check(det_reset === 1'b0 && done === 1'b0,
              {"enable raised again during pd: start on the first edge after the count, ", outputs_text()});
        follow_calibration("calibration after pd", held_code, 1'b1, start_edge);
        wait_cycles(4);
        enable = 1'b0;
        set_request(1'b0);

        // Enable pulse that ends inside the wake count is lost
        held_code = code;
        held_done = done;
        strobes = 0;
        pd_pulse(6, fall_edge);
        repeat (10) @(posedge clk);
        #1 enable = 1'b1;
        repeat (WAKE_CYCLES - 20) @(posedge clk);
        #1 enable = 1'b0;
        wait_cycles(40);
        check(strobes == 0 && det_reset === 1'b1 && code === held_code && done === held_done,
              {"enable pulse inside the wake count: lost, ", outputs_text()});

        // pd during a scan aborts it at the third edge, restores the code
        // held before it, leaves done low and returns gain_low to the request
        level = '{20, 12, 15, 8, 18, 30, 22, 25, 28, 40, 31, 26, 35, 18, 10, 5};
        set_request(1'b1);
        held_code = code;
        @(posedge clk);
        #1 enable = 1'b1;
        wait_cycles(START_CYCLES + SETTLE_CYCLES + 12);
        check(code === 4'd4 && done === 1'b0 && gain_low === 1'b0,
              {"pd during a scan: scanning code 4 in high gain, ", outputs_text()});
        #1 pd = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(code === 4'd4 && gain_low === 1'b0,
              {"pd during a scan: still scanning after two edges, ", outputs_text()});
        @(posedge clk);
        #1;
        check(code === held_code && done === 1'b0 && det_reset === 1'b1 && track === 1'b0 && gain_low === 1'b1,
              {"pd during a scan: saved code on the third edge, done low, request followed, ", outputs_text()});
        strobes = 0;
        wait_cycles(10);
        #1 pd = 1'b0;
        wait_cycles(WAKE_CYCLES + 20);
        check(strobes == 0 && code === held_code && done === 1'b0 && det_reset === 1'b1,
              {"pd during a scan: enable still high starts no scan after the wake count, ", outputs_text()});
        enable = 1'b0;
        wait_cycles(4);

        // pd during the settle phase also ends it
        @(posedge clk);
        #1 enable = 1'b1;
        wait_cycles(START_CYCLES + 2);
        check(det_reset === 1'b0 && gain_low === 1'b0 && code === held_code,
              {"pd in the settle phase: settling, ", outputs_text()});
        #1 pd = 1'b1;
        strobes = 0;
        wait_cycles(3);
        check(det_reset === 1'b1 && gain_low === 1'b1 && code === held_code && done === 1'b0,
              {"pd in the settle phase: idle on the third edge, ", outputs_text()});
        wait_cycles(SETTLE_CYCLES + 10);
        check(strobes == 0 && track === 1'b0, {"pd in the settle phase: no scan, ", outputs_text()});
        enable = 1'b0;
        #1 pd = 1'b0;
        wait_cycles(WAKE_CYCLES + 4);

        // A new rising edge of enable after the wake count calibrates
        calibrate("calibration after power-down", 1'b1);
        set_request(1'b0);

        // --------------------------------------------------------------------
        // Reset
        // --------------------------------------------------------------------

        // Reset with the request high gives high gain at once. After the
        // release gain_low follows the request on the third edge.
        set_request(1'b1);
        check(gain_low === 1'b1, {"request before reset: gain_low high, ", outputs_text()});
        #3 rst_n = 1'b0;
        #0.5;
        check(gain_low === 1'b0 && code === 4'd7 && det_reset === 1'b1 && done === 1'b0,
              {"reset with the request high: high gain and code 7 at once, ", outputs_text()});
        wait_cycles(2);
        check(gain_low === 1'b0, {"reset with the request high: high gain held, ", outputs_text()});
        @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        check(gain_low === 1'b0, {"release with the request high: high gain for two edges, ", outputs_text()});
        @(posedge clk);
        #1;
        check(gain_low === 1'b1, {"release with the request high: gain_low on the third edge, ", outputs_text()});
        set_request(1'b0);

        // Reset during a scan acts at once
        level = '{30, 12, 15, 8, 18, 20, 22, 25, 28, 21, 31, 26, 35, 18, 10, 5};
        @(posedge clk);
        #1 enable = 1'b1;
        wait_cycles(30 + SETTLE_CYCLES);
        #4 rst_n = 1'b0;
        #0.5;
        check(code === 4'd7 && det_reset === 1'b1 && track === 1'b0 && strobe === 1'b0 && done === 1'b0 &&
              gain_low === 1'b0,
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
