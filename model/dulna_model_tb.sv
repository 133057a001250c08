// ============================================================================
// dulna_model_tb.sv          calibration, gain and tone runs of the model
// ============================================================================

`timescale 1ns / 1ps

module dulna_model_tb #(
    parameter real TANK_SHIFT_PCT    = 0.0,
    parameter real COMPARATOR_OFFSET = 0.0
);

    localparam real PI        = 3.14159265358979323846;
    localparam real CARRIER   = 2.44e9;
    localparam real STEP_NS   = 0.025;
    localparam int  TONES     = 4;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    real cal_amplitude;      // open-circuit source volts, calibration tone
    real gain_amplitude;     // source volts, single tone for the gain
    real tone_amplitude;     // source volts of each of the two tones
    real tone_low_hz;
    real tone_high_hz;
    real sweep_start_hz;
    real sweep_stop_hz;
    real sweep_step_hz;
    int  sweep_first_code;
    int  sweep_last_code;
    int  settle_steps;
    int  window_steps;
    logic [3:0] fixed_code;
    bit  calibrate;
    bit  tones;
    bit  low_gain;
    bit  power_down;

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    real        rf_source;
    real        out;
    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       override_en;
    logic [3:0] override_code;
    logic       gain_low_req;
    logic       pd;
    logic [3:0] code;
    logic       done;
    logic       gain_low;

    dulna_model #(
        .TANK_SHIFT_PCT    (TANK_SHIFT_PCT),
        .COMPARATOR_OFFSET (COMPARATOR_OFFSET)
    ) dut (
        .rf_source     (rf_source),
        .out           (out),
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .override_en   (override_en),
        .override_code (override_code),
        .gain_low_req  (gain_low_req),
        .pd            (pd),
        .code          (code),
        .done          (done),
        .gain_low      (gain_low)
    );

    initial clk = 1'b0;
    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // Source and phasors
    // ------------------------------------------------------------------------

    real drive_hz        [0:1];
    real drive_amplitude [0:1];
    real probe_hz        [0:TONES-1];
    real sum_source      [0:2*TONES-1];
    real sum_pin         [0:2*TONES-1];
    real sum_out         [0:2*TONES-1];
    int  probes;
    int  samples;
    bit  collecting;
    longint step_count;

    task automatic clear_sums();
        for (int i = 0; i < 2*TONES; i++) begin
            sum_source[i] = 0.0;
            sum_pin[i]    = 0.0;
            sum_out[i]    = 0.0;
        end
        samples = 0;
    endtask

    // The source is written on the 25 ps grid and the model's values are
    // read 20 ps later, after its own step, as belonging to the grid point.
    initial begin
        real now;
        real value;
        real angle;
        step_count = 0;
        collecting = 1'b0;
        forever begin
            now = step_count*STEP_NS*1.0e-9;
            value = 0.0;
            for (int k = 0; k < 2; k++)
                value += drive_amplitude[k]*$cos(2.0*PI*drive_hz[k]*now);
            rf_source = value;
            #0.020;
            if (collecting) begin
                for (int p = 0; p < probes; p++) begin
                    angle = 2.0*PI*probe_hz[p]*now;
                    sum_source[2*p]   += rf_source*$cos(angle);
                    sum_source[2*p+1] -= rf_source*$sin(angle);
                    sum_pin[2*p]      += dut.v_pin*$cos(angle);
                    sum_pin[2*p+1]    -= dut.v_pin*$sin(angle);
                    sum_out[2*p]      += out*$cos(angle);
                    sum_out[2*p+1]    -= out*$sin(angle);
                end
                samples++;
            end
            #0.005;
            step_count++;
        end
    end

    // Settles, collects one window and prints a phasor line per probe
    task automatic measure(input string tag);
        real scale;
        repeat (settle_steps) #STEP_NS;
        clear_sums();
        collecting = 1'b1;
        repeat (window_steps) #STEP_NS;
        collecting = 1'b0;
        scale = 2.0/samples;
        for (int p = 0; p < probes; p++)
            $display("phasor %s %0d %.6e %.9e %.9e %.9e %.9e %.9e %.9e",
                     tag, code, probe_hz[p],
                     sum_source[2*p]*scale, sum_source[2*p+1]*scale,
                     sum_pin[2*p]*scale,    sum_pin[2*p+1]*scale,
                     sum_out[2*p]*scale,    sum_out[2*p+1]*scale);
    endtask

    // Requests a gain mode and waits for the logic to apply it
    task automatic set_gain_low(input logic request);
        gain_low_req = request;
        for (int i = 0; i < 20 && gain_low !== request; i++)
            @(posedge clk);
        if (gain_low !== request) begin
            $display("error: gain_low not %b 20 cycles after the request", request);
            $finish;
        end
    endtask

    // Gain at the carrier, then two tones; tags carry the mode's suffix
    task automatic gain_and_tones(input string suffix);
        single_tone(CARRIER, gain_amplitude);
        measure({"gain", suffix});

        drive_hz[0]        = tone_low_hz;
        drive_hz[1]        = tone_high_hz;
        drive_amplitude[0] = tone_amplitude;
        drive_amplitude[1] = tone_amplitude;
        probes      = 4;
        probe_hz[0] = tone_low_hz;
        probe_hz[1] = tone_high_hz;
        probe_hz[2] = 2.0*tone_low_hz - tone_high_hz;
        probe_hz[3] = 2.0*tone_high_hz - tone_low_hz;
        measure({"twotone", suffix});
    endtask

    task automatic sweep(input string tag);
        for (int c = sweep_first_code; c <= sweep_last_code; c++) begin
            override_code = c[3:0];
            for (real hz = sweep_start_hz; hz <= sweep_stop_hz + 1.0; hz += sweep_step_hz) begin
                single_tone(hz, gain_amplitude);
                measure(tag);
            end
        end
    endtask

    task automatic single_tone(input real hz, input real amplitude);
        drive_hz[0]        = hz;
        drive_amplitude[0] = amplitude;
        drive_hz[1]        = 0.0;
        drive_amplitude[1] = 0.0;
        probes             = 1;
        probe_hz[0]        = hz;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        real enabled_at;

        cal_amplitude    = 35.6e-3;
        gain_amplitude   = 1.0e-3;
        tone_amplitude   = 10.0e-3;
        tone_low_hz      = 2.43e9;
        tone_high_hz     = 2.45e9;
        sweep_start_hz   = 2.2e9;
        sweep_stop_hz    = 2.7e9;
        sweep_step_hz    = 10.0e6;
        sweep_first_code = 0;
        sweep_last_code  = -1;
        settle_steps     = 2400;
        window_steps     = 4000;
        fixed_code       = 7;
        calibrate        = 1'b1;
        tones            = 1'b1;
        low_gain         = 1'b0;
        power_down       = 1'b0;
        void'($value$plusargs("cal_amplitude=%f", cal_amplitude));
        void'($value$plusargs("gain_amplitude=%f", gain_amplitude));
        void'($value$plusargs("tone_amplitude=%f", tone_amplitude));
        void'($value$plusargs("tone_low_hz=%f", tone_low_hz));
        void'($value$plusargs("tone_high_hz=%f", tone_high_hz));
        void'($value$plusargs("sweep_start_hz=%f", sweep_start_hz));
        void'($value$plusargs("sweep_stop_hz=%f", sweep_stop_hz));
        void'($value$plusargs("sweep_step_hz=%f", sweep_step_hz));
        void'($value$plusargs("sweep_first_code=%d", sweep_first_code));
        void'($value$plusargs("sweep_last_code=%d", sweep_last_code));
        void'($value$plusargs("settle_steps=%d", settle_steps));
        void'($value$plusargs("window_steps=%d", window_steps));
        void'($value$plusargs("code=%d", fixed_code));
        if ($test$plusargs("no_calibration"))
            calibrate = 1'b0;
        if ($test$plusargs("no_tones"))
            tones = 1'b0;
        if ($test$plusargs("low_gain"))
            low_gain = 1'b1;
        if ($test$plusargs("power_down"))
            power_down = 1'b1;

        rst_n         = 1'b0;
        enable        = 1'b0;
        override_en   = 1'b0;
        override_code = 4'd0;
        gain_low_req  = 1'b0;
        pd            = 1'b0;
        single_tone(CARRIER, 0.0);
        #1;
        for (int i = 0; i < 16; i++)
            $display("centre_hz %0d %.9e", i, dut.centre_hz[i]);
        for (int i = 0; i < 16; i++)
            $display("centre_low_hz %0d %.9e", i, dut.centre_low_hz[i]);

        // Calibration with the tone, or a code held by the override
        if (calibrate) begin
            single_tone(CARRIER, cal_amplitude);
            #99;
            rst_n = 1'b1;
            #100;
            enable = 1'b1;
            enabled_at = $realtime;
            for (int i = 0; i < 400 && done !== 1'b1; i++)
                #5;
            if (done !== 1'b1) begin
                $display("error: calibration not done 2000 ns after enable");
                $finish;
            end
            $display("cal_code = %0d", code);
            $display("cal_time_ns = %.3f", $realtime - enabled_at);
        end else begin
            rst_n = 1'b1;
            override_en = 1'b1;
            override_code = fixed_code;
            #1;
        end

        // Gain at 2.44 GHz and two tones, in high gain and then low gain
        if (tones) begin
            gain_and_tones("");
            if (low_gain) begin
                set_gain_low(1'b1);
                gain_and_tones("_low");
                set_gain_low(1'b0);
            end
        end

        // Gain of each code against frequency, code held by the override
        if (sweep_last_code >= sweep_first_code) begin
            rst_n = 1'b1;
            override_en = 1'b1;
            sweep("sweep");
            if (low_gain) begin
                set_gain_low(1'b1);
                sweep("sweep_low");
                set_gain_low(1'b0);
            end
        end

        // Gain with the stage powered down
        if (power_down) begin
            pd = 1'b1;
            single_tone(CARRIER, gain_amplitude);
            measure("gain_off");
            pd = 1'b0;
        end

        $display("model_run = done");
        $finish;
    end

endmodule
