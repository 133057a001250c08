// ============================================================================
// dulna_logic_tb.sv     calibration logic around the real-number model
// ============================================================================

`timescale 1ns / 1ps

module dulna_logic_tb;

    localparam int  CASES       = 19;
    localparam int  CYCLE_LIMIT = 600;

    // As in dulna_cal. A calibration starts on the third rising edge after
    // enable rises, holds the earlier code for the settle phase, scans the
    // 16 codes from edge FIRST_SLOT_EDGE, and raises done on edge DONE_EDGES.
    localparam int  SETTLE_CYCLES   = 7;
    localparam int  WAKE_CYCLES     = 75;
    localparam int  START_EDGES     = 3;
    localparam int  FIRST_SLOT_EDGE = START_EDGES + SETTLE_CYCLES;
    localparam int  DONE_EDGES      = 51 + SETTLE_CYCLES;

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

    localparam int SCAN             = 0;
    localparam int ABORT            = 1;
    localparam int OVERRIDE         = 2;
    localparam int RESET            = 3;
    localparam int LOW_GAIN         = 4;
    localparam int REQUEST_OVERRIDE = 5;
    localparam int PD_ENABLE        = 6;
    localparam int WAKE             = 7;
    localparam int PD_ABORT         = 8;
    localparam int RESET_REQUEST    = 9;

    // The low-gain case runs the tank of case TANK_NOMINAL, whose code it
    // must keep
    localparam int TANK_NOMINAL = 3;

    localparam int  KIND      [CASES] = '{SCAN, SCAN, SCAN, SCAN, SCAN, SCAN, SCAN,
                                          SCAN, SCAN, ABORT, OVERRIDE, RESET, SCAN,
                                          LOW_GAIN, REQUEST_OVERRIDE, PD_ENABLE, WAKE, PD_ABORT,
                                          RESET_REQUEST};
    localparam real SHIFT_PCT [CASES] = '{-8.4, -4.0, -2.0, 0.0, 2.0, 4.5, 8.5,
                                          0.0, 0.0, 4.5, 0.0, 0.0, 0.0,
                                          0.0, 0.0, 0.0, -4.0, 4.5, 0.0};
    localparam real OFFSET_V  [CASES] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                          0.5e-3, -0.5e-3, 0.0, 0.0, 0.0, 0.0,
                                          0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    localparam real TONE_PEAK [CASES] = '{TONE_V, TONE_V, TONE_V, TONE_V, TONE_V, TONE_V, TONE_V,
                                          TONE_V, TONE_V, TONE_V, TONE_V, TONE_V, 0.0,
                                          TONE_V, 0.0, 0.0, TONE_V, TONE_V, 0.0};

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
            12:      return "no tone";
            13:      return "low gain requested at enable";
            14:      return "low gain requested under override";
            15:      return "enable during pd";
            16:      return "enable in the wake count, tank -4.0%";
            17:      return "pd mid-scan, tank +4.5%";
            default: return "reset with low gain requested";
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
    logic       gain_low_req  [CASES];
    logic       pd            [CASES];
    logic [3:0] code          [CASES];
    logic       done          [CASES];
    logic       gain_low      [CASES];
    wire        det_reset     [CASES];
    int         calibrated    [CASES];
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
            .gain_low_req  (gain_low_req[i]),
            .pd            (pd[i]),
            .code          (code[i]),
            .done          (done[i]),
            .gain_low      (gain_low[i])
        );

        assign det_reset[i] = model.det_reset;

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
                SCAN:             calibrate(i, "calibration");
                ABORT:            abort_case(i);
                OVERRIDE:         override_case(i);
                RESET:            reset_case(i);
                LOW_GAIN:         low_gain_case(i);
                REQUEST_OVERRIDE: request_override_case(i);
                PD_ENABLE:        pd_enable_case(i);
                WAKE:             wake_case(i);
                PD_ABORT:         pd_abort_case(i);
                default:          reset_request_case(i);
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
        return $sformatf("code %0d, done %b, gain_low %b", code[index], done[index], gain_low[index]);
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

    // Follows one calibration that starts after rising edge start: enable
    // rises or reset is released 1 ns later. The synchroniser takes two
    // edges and the third starts the settle phase: high gain, det_reset low
    // and the earlier code held for SETTLE_CYCLES. Each code then takes
    // three cycles from edge FIRST_SLOT_EDGE, and done rises on edge
    // DONE_EDGES with gain_low back to the request. The strobe of code k
    // rises on edge FIRST_SLOT_EDGE + 2 + 3k, where the levels at the
    // comparator decide the code that the logic must keep.
    task automatic follow_scan(input int index, input int start, input bit request, input string what);
        int         wanted;
        int         decided = 0;
        int         slot;
        logic [3:0] held;
        bit         order_ok = 1'b1;
        bit         low_ok   = 1'b1;
        bit         settle_ok = 1'b1;
        bit         gain_ok  = 1'b1;
        bit         levels_ok = 1'b1;
        string      first_miss = "";
        string      settle_miss = "";
        string      gain_miss = "";
        string      level_note = "";

        held = code[index];
        done_rises[index] = 0;

        for (int edge_number = 1; edge_number < DONE_EDGES; edge_number++) begin
            after_edge(start + edge_number);
            wanted = edge_number < FIRST_SLOT_EDGE ? int'(held) : (edge_number - FIRST_SLOT_EDGE) / 3;
            if (code[index] !== wanted[3:0] && order_ok) begin
                order_ok   = 1'b0;
                first_miss = $sformatf(", code %0d after edge %0d", code[index], edge_number);
            end
            if (edge_number >= START_EDGES && done[index] !== 1'b0)
                low_ok = 1'b0;
            if (gain_ok && gain_low[index] !== (edge_number < START_EDGES ? request : 1'b0)) begin
                gain_ok   = 1'b0;
                gain_miss = $sformatf(", gain_low %b after edge %0d", gain_low[index], edge_number);
            end
            if (settle_ok && edge_number >= START_EDGES && edge_number <= FIRST_SLOT_EDGE &&
                det_reset[index] !== (edge_number == FIRST_SLOT_EDGE)) begin
                settle_ok   = 1'b0;
                settle_miss = $sformatf(", det_reset %b after edge %0d", det_reset[index], edge_number);
            end
            if (edge_number >= FIRST_SLOT_EDGE + 2 && (edge_number - FIRST_SLOT_EDGE - 2) % 3 == 0) begin
                slot = (edge_number - FIRST_SLOT_EDGE - 2) / 3;
                if (slot == 0 || edge_vdet[index] > edge_vbest[index] + OFFSET_V[index])
                    decided = slot;
                if (edge_vdet[index] != edge_vdet[index] || edge_vbest[index] != edge_vbest[index])
                    levels_ok = 1'b0;
            end
        end
        check(index, settle_ok,
              $sformatf("%s: det_reset low from edge %0d to %0d, high with code 0 on edge %0d%s", what,
                        START_EDGES, FIRST_SLOT_EDGE - 1, FIRST_SLOT_EDGE, settle_miss));
        check(index, order_ok,
              $sformatf("%s: code %0d held to edge %0d, then codes 0 to 15 for three cycles each%s", what,
                        held, FIRST_SLOT_EDGE - 1, first_miss));
        check(index, low_ok && done_rises[index] == 0,
              $sformatf("%s: done low from the start to edge %0d", what, DONE_EDGES - 1));
        check(index, gain_ok,
              $sformatf("%s: gain_low %b to edge %0d, then high gain to edge %0d%s", what, request,
                        START_EDGES - 1, DONE_EDGES - 1, gain_miss));

        after_edge(start + DONE_EDGES);
        check(index, done[index] === 1'b1 && done_rises[index] == 1 && done_edge[index] == start + DONE_EDGES,
              $sformatf("%s: done rises on edge %0d, expected %0d",
                        what, done_rises[index] > 0 ? done_edge[index] - start : -1, DONE_EDGES));
        check(index, gain_low[index] === request,
              $sformatf("%s: gain_low back to %b on edge %0d, %s", what, request, DONE_EDGES, state(index)));
        if (!levels_ok)
            level_note = ", but a level at a strobe is not a number";
        check(index, code[index] === decided[3:0] && levels_ok,
              $sformatf("%s: code %0d, the comparator's decisions give %0d%s", what, code[index], decided,
                        level_note));
        if (TONE_PEAK[index] > 0.0)
            check(index, int'(code[index]) == largest_code(index),
                  $sformatf("%s: code %0d, largest response at code %0d (%s)", what, code[index],
                            largest_code(index), response_text(index)));
        calibrated[index] = int'(code[index]);
    endtask

    // Sets gain_low_req just after a rising edge. gain_low follows on the
    // third edge.
    task automatic set_request(input int index, input bit request, input string what);
        int start;
        after_rising(start);
        gain_low_req[index] = request;
        after_edge(start + 2);
        check(index, gain_low[index] === ~request,
              $sformatf("%s: gain_low still %b two edges after the request, %s", what, ~request, state(index)));
        after_edge(start + 3);
        check(index, gain_low[index] === request,
              $sformatf("%s: gain_low %b on the third edge, %s", what, request, state(index)));
    endtask

    task automatic calibrate_with(input int index, input bit request, input string what);
        int         start;
        logic [3:0] final_code;
        real        held_level;

        after_rising(start);
        enable[index] = 1'b1;
        follow_scan(index, start, request, what);

        final_code = code[index];
        held_level = edge_vbest[index];
        after_edge(start + DONE_EDGES + 10);
        check(index, code[index] === final_code && done[index] === 1'b1 && done_rises[index] == 1 &&
              gain_low[index] === request,
              {what, ": code, done and gain_low held for 10 cycles, ", state(index)});
        check(index, edge_vbest[index] == held_level,
              $sformatf("%s: held level unchanged for 10 cycles, %.4f V then %.4f V", what,
                        held_level, edge_vbest[index]));

        enable[index] = 1'b0;
        after_edge(start + DONE_EDGES + 15);
        check(index, code[index] === final_code && done[index] === 1'b1,
              {what, ": enable low keeps code and done, ", state(index)});
    endtask

    task automatic calibrate(input int index, input string what);
        calibrate_with(index, 1'b0, what);
    endtask

    // Enable falls, or pd rises, in the middle of the slot of abort_code.
    // The saved code returns three edges later and done stays low. After a
    // pd abort, pd falls again with enable still high, which starts nothing,
    // since enable has no new rising edge.
    task automatic abort_scan(input int index, input int abort_code, input bit by_pd, input string what);
        int         start;
        int         abort_edge;
        int         fall;
        logic [3:0] saved;

        saved      = code[index];
        abort_edge = FIRST_SLOT_EDGE + 3 * abort_code + 1;
        after_rising(start);
        done_rises[index] = 0;
        enable[index] = 1'b1;

        after_edge(start + abort_edge);
        check(index, code[index] === abort_code[3:0] && done[index] === 1'b0 && gain_low[index] === 1'b0,
              $sformatf("%s: scanning code %0d on edge %0d in high gain, %s", what, abort_code, abort_edge,
                        state(index)));
        if (by_pd)
            pd[index] = 1'b1;
        else
            enable[index] = 1'b0;

        // Two edges later the scan has moved on to the next code
        after_edge(start + abort_edge + 2);
        check(index, code[index] === 4'(abort_code + 1) && gain_low[index] === 1'b0,
              $sformatf("%s: scan still running two edges later, code %0d, expected %0d", what, code[index],
                        abort_code + 1));
        after_edge(start + abort_edge + 3);
        check(index, code[index] === saved && det_reset[index] === 1'b1 && gain_low[index] === gain_low_req[index],
              $sformatf("%s: code %0d three edges later, saved %0d, det_reset %b, gain_low %b", what,
                        code[index], saved, det_reset[index], gain_low[index]));

        after_edge(start + DONE_EDGES + 5);
        check(index, code[index] === saved && done[index] === 1'b0 && done_rises[index] == 0,
              $sformatf("%s: done low and code %0d kept past edge %0d, %s", what, saved,
                        DONE_EDGES + 5, state(index)));

        if (by_pd) begin
            after_rising(fall);
            pd[index] = 1'b0;
            after_edge(fall + WAKE_CYCLES + FIRST_SLOT_EDGE + 10);
            check(index, code[index] === saved && done[index] === 1'b0 && done_rises[index] == 0 &&
                  det_reset[index] === 1'b1,
                  {what, ": pd low with enable still high starts no calibration, ", state(index)});
            enable[index] = 1'b0;
            after_edge(edges + 4);
        end
    endtask

    // The abort case runs at +4.5%, so its calibrated code is not the reset
    // code. The second abort falls in a slot below that code, where the best
    // code so far differs from the saved one.
    task automatic abort_case(input int index);
        int calibrated_code;
        abort_scan(index, 5, 1'b0, "abort from reset");
        calibrate(index, "calibration after abort");
        calibrated_code = int'(code[index]);
        abort_scan(index, calibrated_code >= 3 ? calibrated_code - 3 : calibrated_code + 5, 1'b0,
                   "abort after calibration");
    endtask

    task automatic override_case(input int index);
        int         start;
        logic [3:0] calibrated_code;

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
        after_edge(start + FIRST_SLOT_EDGE + 19);
        check(index, code[index] === 4'd6 && done[index] === 1'b0,
              $sformatf("scanning code 6 on edge %0d before the override, %s", FIRST_SLOT_EDGE + 19,
                        state(index)));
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
        calibrated_code = code[index];
        #2;
        override_code[index] = 4'd3;
        override_en[index]   = 1'b1;
        #0.5;
        check(index, code[index] === 4'd3 && done[index] === 1'b1,
              {"override after calibration: code at once, done held, ", state(index)});
        after_edge(edges + 4);
        override_en[index] = 1'b0;
        #0.5;
        check(index, code[index] === calibrated_code && done[index] === 1'b1,
              {"override released: calibrated code back, ", state(index)});
    endtask

    task automatic reset_case(input int index);
        int start;

        after_rising(start);
        enable[index] = 1'b1;
        after_edge(start + FIRST_SLOT_EDGE + 27);
        check(index, code[index] === 4'd9 && done[index] === 1'b0,
              $sformatf("scanning code 9 on edge %0d before reset, %s", FIRST_SLOT_EDGE + 27, state(index)));
        #3;
        rst_n[index] = 1'b0;
        #0.5;
        check(index, code[index] === 4'd7 && done[index] === 1'b0, {"reset during a scan: code 7 at once, ", state(index)});

        // Enable still high at release starts a new scan, timed from the release
        after_edge(edges + 2);
        after_rising(start);
        rst_n[index] = 1'b1;
        follow_scan(index, start, 1'b0, "scan after release");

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
    // Gain step and power-down
    // ------------------------------------------------------------------------

    // The request high at enable: the scan runs in high gain and keeps the
    // code of the nominal tank, then gain_low returns high with done
    task automatic low_gain_case(input int index);
        set_request(index, 1'b1, "request high before enable");
        calibrate_with(index, 1'b1, "calibration with low gain requested");
        set_request(index, 1'b0, "request low after calibration");
        check(index, code[index] === calibrated[index][3:0] && done[index] === 1'b1,
              {"request low after calibration: code and done held, ", state(index)});
    endtask

    // The request under override: gain_low follows it, and enable starts no
    // calibration
    task automatic request_override_case(input int index);
        int start;

        after_rising(start);
        #2;
        override_code[index] = 4'd12;
        override_en[index]   = 1'b1;
        #0.5;
        check(index, code[index] === 4'd12 && gain_low[index] === 1'b0,
              {"override while idle: code 12 at once, high gain, ", state(index)});
        set_request(index, 1'b1, "request under override");

        after_rising(start);
        done_rises[index] = 0;
        enable[index] = 1'b1;
        after_edge(start + DONE_EDGES + 5);
        check(index, code[index] === 4'd12 && done[index] === 1'b0 && done_rises[index] == 0 &&
              gain_low[index] === 1'b1 && det_reset[index] === 1'b1,
              {"enable under override with the request high: no calibration, low gain, ", state(index)});
        set_request(index, 1'b0, "request dropped under override");
        #2;
        override_en[index] = 1'b0;
        #0.5;
        check(index, code[index] === 4'd7 && gain_low[index] === 1'b0,
              {"override released: code 7 at once, high gain, ", state(index)});
        enable[index] = 1'b0;
        after_edge(edges + 4);
    endtask

    // Enable during pd starts nothing: a pulse that ends inside pd is lost,
    // and so is one that rises during pd and is still high when pd falls, as
    // long as it ends inside the wake count. gain_low follows the request.
    task automatic pd_enable_case(input int index);
        int start;
        int fall;

        after_rising(start);
        pd[index] = 1'b1;
        after_edge(start + 4);
        done_rises[index] = 0;
        enable[index] = 1'b1;
        after_edge(start + 4 + DONE_EDGES);
        check(index, code[index] === 4'd7 && done[index] === 1'b0 && done_rises[index] == 0 &&
              det_reset[index] === 1'b1,
              {"enable during pd: no calibration, ", state(index)});
        set_request(index, 1'b1, "request during pd");
        enable[index] = 1'b0;
        after_edge(edges + 4);
        after_rising(fall);
        pd[index] = 1'b0;
        after_edge(fall + WAKE_CYCLES + DONE_EDGES);
        check(index, code[index] === 4'd7 && done[index] === 1'b0 && done_rises[index] == 0 &&
              gain_low[index] === 1'b1,
              {"enable pulse inside pd: lost, ", state(index)});

        // Rises during pd, falls inside the wake count
        after_rising(start);
        pd[index] = 1'b1;
        after_edge(start + 4);
        enable[index] = 1'b1;
        after_edge(start + 10);
        after_rising(fall);
        pd[index] = 1'b0;
        after_edge(fall + WAKE_CYCLES - 10);
        enable[index] = 1'b0;
        after_edge(fall + WAKE_CYCLES + DONE_EDGES);
        check(index, code[index] === 4'd7 && done[index] === 1'b0 && done_rises[index] == 0 &&
              det_reset[index] === 1'b1,
              {"enable ending inside the wake count: lost, ", state(index)});
        set_request(index, 1'b0, "request low after pd");
    endtask

    // Enable rising during the wake count and still high at its end starts
    // the calibration on the first edge after it. pd falls 1 ns after edge
    // fall, the synchronised pd falls on edge fall + 2, and the count holds
    // enable off for WAKE_CYCLES cycles after that, so the calibration
    // starts on edge fall + WAKE_CYCLES + 3, as if enable had risen after
    // edge fall + WAKE_CYCLES. A pulse that ends inside the count is lost.
    task automatic wake_case(input int index);
        int         start;
        int         fall;
        logic [3:0] final_code;

        after_rising(start);
        pd[index] = 1'b1;
        after_edge(start + 6);
        after_rising(fall);
        pd[index] = 1'b0;
        after_edge(fall + 20);
        enable[index] = 1'b1;
        gain_low_req[index] = 1'b1;
        after_edge(fall + WAKE_CYCLES + START_EDGES - 1);
        check(index, det_reset[index] === 1'b1 && code[index] === 4'd7 && gain_low[index] === 1'b1,
              $sformatf("enable in the wake count: idle and low gain on edge %0d after pd falls, %s",
                        WAKE_CYCLES + START_EDGES - 1, state(index)));
        follow_scan(index, fall + WAKE_CYCLES, 1'b1, "deferred calibration");
        final_code = code[index];
        enable[index] = 1'b0;
        after_edge(edges + 4);

        // Pulse inside the count after a second pd
        after_rising(start);
        pd[index] = 1'b1;
        after_edge(start + 6);
        after_rising(fall);
        pd[index] = 1'b0;
        done_rises[index] = 0;
        after_edge(fall + 10);
        enable[index] = 1'b1;
        after_edge(fall + WAKE_CYCLES - 10);
        enable[index] = 1'b0;
        after_edge(fall + WAKE_CYCLES + DONE_EDGES);
        check(index, code[index] === final_code && done[index] === 1'b1 && done_rises[index] == 0 &&
              gain_low[index] === 1'b1,
              $sformatf("enable pulse inside the wake count: lost, code %0d and done held, %s", final_code,
                        state(index)));
    endtask

    // pd during a scan: abort, saved code restored, done low. The first
    // abort restores the reset code, the second one, below the calibrated
    // code, the calibrated code.
    task automatic pd_abort_case(input int index);
        int calibrated_code;
        abort_scan(index, 5, 1'b1, "pd during a scan from reset");
        set_request(index, 1'b1, "request high before calibration");
        calibrate_with(index, 1'b1, "calibration after the pd abort");
        calibrated_code = int'(code[index]);
        abort_scan(index, calibrated_code >= 3 ? calibrated_code - 3 : calibrated_code + 5, 1'b1,
                   "pd during a scan after calibration");
    endtask

    // Reset with the request high: high gain at once and through reset,
    // gain_low on the third edge after the release
    task automatic reset_request_case(input int index);
        int start;

        set_request(index, 1'b1, "request high before reset");
        #3;
        rst_n[index] = 1'b0;
        #0.5;
        check(index, code[index] === 4'd7 && done[index] === 1'b0 && gain_low[index] === 1'b0 &&
              det_reset[index] === 1'b1,
              {"reset with the request high: code 7 and high gain at once, ", state(index)});
        after_edge(edges + 3);
        check(index, gain_low[index] === 1'b0, {"reset with the request high: high gain held, ", state(index)});
        after_rising(start);
        rst_n[index] = 1'b1;
        after_edge(start + 2);
        check(index, gain_low[index] === 1'b0,
              {"release with the request high: high gain for two edges, ", state(index)});
        after_edge(start + 3);
        check(index, gain_low[index] === 1'b1 && code[index] === 4'd7 && done[index] === 1'b0,
              {"release with the request high: gain_low on the third edge, ", state(index)});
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
            gain_low_req[i]  = 1'b0;
            pd[i]            = 1'b0;
            done_rises[i]    = 0;
            done_edge[i]     = 0;
            calibrated[i]    = -1;
        end

        // A two-state simulator sees no edge on a reset low from time zero,
        // so reset is asserted as a falling edge.
        #0.5;
        for (int i = 0; i < CASES; i++)
            rst_n[i] = 1'b0;
        #0.5;
        for (int i = 0; i < CASES; i++)
            check(i, code[i] === 4'd7 && done[i] === 1'b0 && gain_low[i] === 1'b0 && det_reset[i] === 1'b1,
                  {"in reset: code 7, done low, high gain, ", state(i)});

        #(3 * 20 + 3);
        for (int i = 0; i < CASES; i++)
            rst_n[i] = 1'b1;
        after_edge(edges + 4);
        for (int i = 0; i < CASES; i++)
            check(i, code[i] === 4'd7 && done[i] === 1'b0 && gain_low[i] === 1'b0,
                  {"after release: code 7, done low, high gain, ", state(i)});
        reset_released = 1'b1;

        wait (finished == CASES);
        for (int i = 0; i < CASES; i++)
            if (KIND[i] == LOW_GAIN)
                check(i, calibrated[i] >= 0 && calibrated[i] == calibrated[TANK_NOMINAL],
                      $sformatf("code %0d, as with the request low (%s: code %0d)", calibrated[i],
                                case_name(TANK_NOMINAL), calibrated[TANK_NOMINAL]));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
