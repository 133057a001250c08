// ============================================================================
// dulna_logic_tb.sv     calibration logic around the real-number model
// ============================================================================

`timescale 1ns / 1ps

module dulna_logic_tb;

    localparam int  CASES       = 13;
    localparam int  DONE_EDGES  = 51;
    localparam int  CYCLE_LIMIT = 600;
    localparam real STEP_NS     = 0.025;
    localparam real PI          = 3.14159265358979;
    localparam real CARRIER_HZ  = 2.44e9;
    localparam real SETTLE_NS   = 40.0;

    // -25 dBm available from 50 ohm, as open-circuit peak voltage
    localparam real TONE_V      = 35.6e-3;

    // 1000 steps of 25 ps hold exactly 61 periods of 2.44 GHz
    localparam int  WINDOW_STEPS = 1000;

    // ------------------------------------------------------------------------
    // Case table
    // ------------------------------------------------------------------------
    // TANK_SHIFT_PCT offsets the tank capacitance. The capacitor corners move
    // the centre by -4.0 to +4.5%, which takes +8.5 to -8.4% of capacitance.

    localparam int SCAN     = 0;
    localparam int ABORT    = 1;
    localparam int OVERRIDE = 2;
    localparam int RESET    = 3;

    localparam int  KIND      [CASES] = '{SCAN, SCAN, SCAN, SCAN, SCAN, SCAN, SCAN,
                                          SCAN, SCAN, ABORT, OVERRIDE, RESET, SCAN};
    localparam real SHIFT_PCT [CASES] = '{-8.4, -4.0, -2.0, 0.0, 2.0, 4.5, 8.5,
                                          0.0, 0.0, 4.5, 0.0, 0.0, 0.0};
    localparam real OFFSET_V  [CASES] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                          0.5e-3, -0.5e-3, 0.0, 0.0, 0.0, 0.0};
    localparam real TONE_PEAK [CASES] = '{TONE_V, TONE_V, TONE_V, TONE_V, TONE_V, TONE_V, TONE_V,
                                          TONE_V, TONE_V, TONE_V, TONE_V, TONE_V, 0.0};

    function automatic string case_name(input int index);
        case (index)
            0:       return "tank -8.4%";
            1:       return "tank -4.0%";
            2:       return "tank -2.0%";
            3:       return "tank 0%";
            4:       return "tank +2.0%";
            5:       return "tank +4.5%";
            6:       return "tank +8.5%";
            7:       return "comparator +0.5 mV";
            8:       return "comparator -0.5 mV";
            9:       return "enable abort, tank +4.5%";
            10:      return "override";
            11:      return "reset mid-scan";
            default: return "no tone";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Clock, source and models
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    int         edges = 0;
    logic       rst_n         [CASES];
    logic       enable        [CASES];
    logic       override_en   [CASES];
    logic [3:0] override_code [CASES];
    logic [3:0] code          [CASES];
    logic       done          [CASES];
    real        source        [CASES];
    real        out           [CASES];
    real        centre        [CASES][16];
    real        response      [CASES][16];
    real        edge_vdet     [CASES];
    real        edge_vbest    [CASES];
    int         done_rises    [CASES];
    int         done_edge     [CASES];
    int         finished = 0;
    logic       reset_released = 1'b0;

    always #10 clk = ~clk;

    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT) begin
            $display("error: time-out after %0d clock cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    // In Verilator 5.046 a product with $realtime takes whole time units,
    // so the time is copied to a variable first.
    real now_ns = 0.0;

    initial begin
        for (int i = 0; i < CASES; i++)
            source[i] = 0.0;
    end

    always #(STEP_NS) begin
        now_ns = $realtime;
        for (int i = 0; i < CASES; i++)
            source[i] = TONE_PEAK[i] * $sin(2.0 * PI * CARRIER_HZ * now_ns * 1e-9);
    end

    for (genvar i = 0; i < CASES; i++) begin : instance_of
        dulna_model #(
            .TANK_SHIFT_PCT    (SHIFT_PCT[i]),
            .COMPARATOR_OFFSET (OFFSET_V[i])
        ) model (
            .rf_source     (source[i]),
            .out           (out[i]),
            .clk           (clk),
            .rst_n         (rst_n[i]),
            .enable        (enable[i]),
            .override_en   (override_en[i]),
            .override_code (override_code[i]),
            .code          (code[i]),
            .done          (done[i])
        );

        always @(posedge done[i]) begin
            done_rises[i]++;
            done_edge[i] = edges;
        end

        // The model steps 12.5 ps off the 25 ps grid, so no step falls on a
        // clock edge and these are the levels that its comparator compares.
        always @(posedge clk) begin
            edge_vdet[i]  = model.vdet;
            edge_vbest[i] = model.vbest;
        end

        initial begin
            @(posedge reset_released);
            for (int k = 0; k < 16; k++)
                centre[i][k] = model.centre_hz[k];
            if (TONE_PEAK[i] > 0.0)
                measure_response(i);

            case (KIND[i])
                SCAN:     calibrate(i, "calibration");
                ABORT:    abort_case(i);
                OVERRIDE: override_case(i);
                default:  reset_case(i);
            endcase
            finished++;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input int index, input bit condition, input string what);
        checks++;
        if (condition) begin
            $display("PASS  %s: %s", case_name(index), what);
        end else begin
            failures++;
            $display("FAIL  %s: %s", case_name(index), what);
        end
    endtask

    function automatic string state(input int index);
        return $sformatf("code %0d, done %b", code[index], done[index]);
    endfunction

    // Sample point 1 ns after rising edge number target
    task automatic after_edge(input int target);
        wait (edges >= target);
        #1;
    endtask

    // Returns the number of the rising edge just before the change
    task automatic after_rising(output int start);
        @(posedge clk);
        #1;
        start = edges;
    endtask

    // ------------------------------------------------------------------------
    // Response of every code to the tone
    // ------------------------------------------------------------------------

    // Each code is applied by override and the amplitude of out at the tone
    // is demodulated over 61 periods
    task automatic measure_response(input int index);
        real in_phase;
        real quadrature;
        real phase;
        real time_ns;
        real lowest;
        real highest;
        bit  valid;

        override_en[index] = 1'b1;
        for (int k = 0; k < 16; k++) begin
            override_code[index] = k[3:0];
            #(SETTLE_NS);
            in_phase   = 0.0;
            quadrature = 0.0;
            repeat (WINDOW_STEPS) begin
                #(STEP_NS);
                time_ns     = $realtime;
                phase       = 2.0 * PI * CARRIER_HZ * time_ns * 1e-9;
                in_phase   += out[index] * $cos(phase);
                quadrature += out[index] * $sin(phase);
            end
            response[index][k] = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / WINDOW_STEPS;
        end
        override_en[index] = 1'b0;

        // A level that is not a number compares false and would pass
        lowest  = response[index][0];
        highest = response[index][0];
        valid   = 1'b1;
        for (int k = 0; k < 16; k++) begin
            valid &= response[index][k] == response[index][k] && response[index][k] > 0.0;
            if (response[index][k] < lowest)  lowest  = response[index][k];
            if (response[index][k] > highest) highest = response[index][k];
        end
        check(index, valid, $sformatf("response measured at every code, %.1f to %.1f mV",
                                      1e3 * lowest, 1e3 * highest));
        after_edge(edges + 2);
    endtask

    function automatic int largest_code(input int index);
        int best = 0;
        for (int k = 1; k < 16; k++)
            if (response[index][k] > response[index][best])
                best = k;
        return best;
    endfunction

    function automatic int nearest_code(input int index);
        int  best = 0;
        real distance;
        real best_distance = 1.0e30;
        for (int k = 0; k < 16; k++) begin
            distance = centre[index][k] > CARRIER_HZ ? centre[index][k] - CARRIER_HZ
                                                     : CARRIER_HZ - centre[index][k];
            if (distance < best_distance) begin
                best          = k;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    function automatic string response_text(input int index);
        int best;
        int second;
        best   = largest_code(index);
        second = best == 0 ? 1 : 0;
        for (int k = 0; k < 16; k++)
            if (k != best && response[index][k] > response[index][second])
                second = k;
        return $sformatf("%.1f mV at 2.44 GHz, runner-up code %0d %.2f%% lower, nearest centre code %0d at %.4f GHz",
                         1e3 * response[index][best], second,
                         100.0 * (1.0 - response[index][second] / response[index][best]),
                         nearest_code(index), 1e-9 * centre[index][nearest_code(index)]);
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    // Follows one scan that starts after rising edge start: enable rises or
    // reset is released 1 ns later. The synchroniser and the start take three
    // edges, each code three cycles, and done rises on edge 51. The strobe of
    // code k rises on edge 5 + 3k, where the levels at the comparator decide
    // the code that the logic must keep.
    task automatic follow_scan(input int index, input int start, input string what);
        int         wanted;
        int         decided = 0;
        int         slot;
        logic [3:0] held;
        bit         order_ok = 1'b1;
        bit         low_ok   = 1'b1;
        bit         levels_ok = 1'b1;
        string      first_miss = "";
        string      level_note = "";

        held = code[index];
        done_rises[index] = 0;

        for (int edge_number = 1; edge_number < DONE_EDGES; edge_number++) begin
            after_edge(start + edge_number);
            wanted = edge_number < 3 ? int'(held) : (edge_number - 3) / 3;
            if (code[index] !== wanted[3:0] && order_ok) begin
                order_ok   = 1'b0;
                first_miss = $sformatf(", code %0d after edge %0d", code[index], edge_number);
            end
            if (edge_number >= 3 && done[index] !== 1'b0)
                low_ok = 1'b0;
            if (edge_number >= 5 && (edge_number - 5) % 3 == 0) begin
                slot = (edge_number - 5) / 3;
                if (slot == 0 || edge_vdet[index] > edge_vbest[index] + OFFSET_V[index])
                    decided = slot;
                if (edge_vdet[index] != edge_vdet[index] || edge_vbest[index] != edge_vbest[index])
                    levels_ok = 1'b0;
            end
        end
        check(index, order_ok, {what, ": codes 0 to 15 applied for three cycles each", first_miss});
        check(index, low_ok && done_rises[index] == 0, {what, ": done low from the start to edge 50"});

        after_edge(start + DONE_EDGES);
        check(index, done[index] === 1'b1 && done_rises[index] == 1 && done_edge[index] == start + DONE_EDGES,
              $sformatf("%s: done rises on edge %0d, expected %0d",
                        what, done_rises[index] > 0 ? done_edge[index] - start : -1, DONE_EDGES));
        if (!levels_ok)
            level_note = ", but a level at a strobe is not a number";
        check(index, code[index] === decided[3:0] && levels_ok,
              $sformatf("%s: code %0d, the comparator's decisions give %0d%s", what, code[index], decided,
                        level_note));
        if (TONE_PEAK[index] > 0.0)
            check(index, int'(code[index]) == largest_code(index),
                  $sformatf("%s: code %0d, largest response at code %0d (%s)", what, code[index],
                            largest_code(index), response_text(index)));
    endtask

    task automatic calibrate(input int index, input string what);
        int         start;
        logic [3:0] final_code;
        real        held_level;

        after_rising(start);
        enable[index] = 1'b1;
        follow_scan(index, start, what);

        final_code = code[index];
        held_level = edge_vbest[index];
        after_edge(start + DONE_EDGES + 10);
        check(index, code[index] === final_code && done[index] === 1'b1 && done_rises[index] == 1,
              {what, ": code and done held for 10 cycles, ", state(index)});
        check(index, edge_vbest[index] == held_level,
              $sformatf("%s: held level unchanged for 10 cycles, %.4f V then %.4f V", what,
                        held_level, edge_vbest[index]));

        enable[index] = 1'b0;
        after_edge(start + DONE_EDGES + 15);
        check(index, code[index] === final_code && done[index] === 1'b1,
              {what, ": enable low keeps code and done, ", state(index)});
    endtask

    // Enable falls in the middle of the slot of abort_code. The saved code
    // returns three edges later and done stays low.
    task automatic abort_scan(input int index, input int abort_code, input string what);
        int         start;
        int         abort_edge;
        logic [3:0] saved;

        saved      = code[index];
        abort_edge = 3 + 3 * abort_code + 1;
        after_rising(start);
        done_rises[index] = 0;
        enable[index] = 1'b1;

        after_edge(start + abort_edge);
        check(index, code[index] === abort_code[3:0] && done[index] === 1'b0,
              $sformatf("%s: scanning code %0d on edge %0d, %s", what, abort_code, abort_edge, state(index)));
        enable[index] = 1'b0;

        after_edge(start + abort_edge + 3);
        check(index, code[index] === saved,
              $sformatf("%s: code %0d three edges after enable falls, saved %0d", what, code[index], saved));

        after_edge(start + DONE_EDGES + 5);
        check(index, code[index] === saved && done[index] === 1'b0 && done_rises[index] == 0,
              $sformatf("%s: done low and code %0d kept past edge %0d, %s", what, saved,
                        DONE_EDGES + 5, state(index)));
    endtask

    // The abort case runs at +4.5%, so its calibrated code is not the reset
    // code. The second abort falls in a slot below that code, where the best
    // code so far differs from the saved one.
    task automatic abort_case(input int index);
        int calibrated;
        abort_scan(index, 5, "abort from reset");
        calibrate(index, "calibration after abort");
        calibrated = int'(code[index]);
        abort_scan(index, calibrated >= 3 ? calibrated - 3 : calibrated + 5, "abort after calibration");
    endtask

    task automatic override_case(input int index);
        int         start;
        logic [3:0] calibrated;

        // Idle
        after_rising(start);
        #2;
        override_code[index] = 4'd12;
        override_en[index]   = 1'b1;
        #0.5;
        check(index, code[index] === 4'd12, {"override while idle: code at once, ", state(index)});
        override_code[index] = 4'd2;
        #0.5;
        check(index, code[index] === 4'd2, {"override code change: code at once, ", state(index)});

        // Enable under override
        after_rising(start);
        done_rises[index] = 0;
        enable[index] = 1'b1;
        after_edge(start + DONE_EDGES + 5);
        check(index, code[index] === 4'd2 && done[index] === 1'b0 && done_rises[index] == 0,
              {"enable under override: no calibration, ", state(index)});
        #2;
        override_en[index] = 1'b0;
        #0.5;
        check(index, code[index] === 4'd7, {"override released: reset code at once, ", state(index)});
        enable[index] = 1'b0;
        after_edge(edges + 4);

        // Override during a scan
        after_rising(start);
        done_rises[index] = 0;
        enable[index] = 1'b1;
        after_edge(start + 22);
        check(index, code[index] === 4'd6 && done[index] === 1'b0,
              {"scanning code 6 on edge 22 before the override, ", state(index)});
        #2;
        override_code[index] = 4'd14;
        override_en[index]   = 1'b1;
        #0.5;
        check(index, code[index] === 4'd14, {"override during a scan: code at once, ", state(index)});
        after_edge(start + DONE_EDGES + 5);
        check(index, code[index] === 4'd14 && done[index] === 1'b0 && done_rises[index] == 0,
              {"override during a scan: scan stopped, done low, ", state(index)});
        #2;
        override_en[index] = 1'b0;
        #0.5;
        check(index, code[index] === 4'd7, {"override released after the abort: saved code 7, ", state(index)});
        enable[index] = 1'b0;
        after_edge(edges + 4);

        // Calibrated code survives an override
        calibrate(index, "calibration after override");
        calibrated = code[index];
        #2;
        override_code[index] = 4'd3;
        override_en[index]   = 1'b1;
        #0.5;
        check(index, code[index] === 4'd3 && done[index] === 1'b1,
              {"override after calibration: code at once, done held, ", state(index)});
        after_edge(edges + 4);
        override_en[index] = 1'b0;
        #0.5;
        check(index, code[index] === calibrated && done[index] === 1'b1,
              {"override released: calibrated code back, ", state(index)});
    endtask

    task automatic reset_case(input int index);
        int start;

        after_rising(start);
        enable[index] = 1'b1;
        after_edge(start + 30);
        check(index, code[index] === 4'd9 && done[index] === 1'b0,
              {"scanning code 9 on edge 30 before reset, ", state(index)});
        #3;
        rst_n[index] = 1'b0;
        #0.5;
        check(index, code[index] === 4'd7 && done[index] === 1'b0, {"reset during a scan: code 7 at once, ", state(index)});

        // Enable still high at release starts a new scan, timed from the release
        after_edge(edges + 2);
        after_rising(start);
        rst_n[index] = 1'b1;
        follow_scan(index, start, "scan after release");

        // Reset after calibration
        #3;
        rst_n[index] = 1'b0;
        #0.5;
        check(index, code[index] === 4'd7 && done[index] === 1'b0, {"reset after calibration: code 7 at once, ", state(index)});
        enable[index] = 1'b0;
        after_edge(edges + 2);
        rst_n[index] = 1'b1;
        after_edge(edges + DONE_EDGES + 5);
        check(index, code[index] === 4'd7 && done[index] === 1'b0,
              {"release with enable low: idle with code 7, ", state(index)});
    endtask

    // ------------------------------------------------------------------------
    // Reset and run
    // ------------------------------------------------------------------------

    initial begin
        for (int i = 0; i < CASES; i++) begin
            rst_n[i]         = 1'b1;
            enable[i]        = 1'b0;
            override_en[i]   = 1'b0;
            override_code[i] = 4'd0;
            done_rises[i]    = 0;
            done_edge[i]     = 0;
        end

        // A two-state simulator sees no edge on a reset low from time zero,
        // so reset is asserted as a falling edge.
        #0.5;
        for (int i = 0; i < CASES; i++)
            rst_n[i] = 1'b0;
        #0.5;
        for (int i = 0; i < CASES; i++)
            check(i, code[i] === 4'd7 && done[i] === 1'b0, {"in reset: code 7, done low, ", state(i)});

        #(3 * 20 + 3);
        for (int i = 0; i < CASES; i++)
            rst_n[i] = 1'b1;
        after_edge(edges + 4);
        for (int i = 0; i < CASES; i++)
            check(i, code[i] === 4'd7 && done[i] === 1'b0, {"after release: code 7, done low, ", state(i)});
        reset_released = 1'b1;

        wait (finished == CASES);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
