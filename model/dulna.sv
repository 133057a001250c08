// ============================================================================
// dulna.sv                   real-number model of the LNA
// ============================================================================

`timescale 1ns / 1ps

// verilator lint_off DECLFILENAME
module dulna_model #(
    parameter real TANK_SHIFT_PCT    = 0.0,
    parameter real COMPARATOR_OFFSET = 0.0
) (
    input  real        rf_source,
    output real        out,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       override_en,
    input  logic [3:0] override_code,
    input  logic       gain_low_req,
    input  logic       pd,
    output logic [3:0] code,
    output logic       done,
    output logic       gain_low
);

    `include "dulna_params.svh"

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PI      = 3.14159265358979323846;
    localparam real STEP_S  = 25.0e-12;
    localparam int  CODES   = 16;

    // Modes of the input stage
    localparam int  HIGH    = 0;
    localparam int  LOW     = 1;
    localparam int  OFF     = 2;
    localparam int  MODES   = 3;

    // State order. Inductor currents are held as volts across CURRENT_SCALE,
    // so that every entry of A h has a similar size and the scaling and
    // squaring below loses no digits.
    localparam int  COUPLE  = 0;      // voltage across the coupling MIM
    localparam int  PIN     = 1;      // input pin
    localparam int  CHOKE   = 2;      // choke current
    localparam int  TANK    = 3;      // tank node
    localparam int  COIL    = 4;      // tank inductor current
    localparam int  DRIVE   = 5;      // reconstructed source
    localparam int  SLEW    = 6;      // its slope over FILTER_RAD_S
    localparam int  STATES  = 7;
    localparam real CURRENT_SCALE = 100.0;

    // Augmented matrix for the exact step: states, source, the stage's
    // nonlinear drain and input currents, source ramp
    localparam int  SOURCE  = 7;
    localparam int  STAGE   = 8;
    localparam int  STAGE_IN = 9;
    localparam int  RAMP    = 10;
    localparam int  WIDTH   = 11;

    // Source reconstruction, two-pole Butterworth at 10 GHz
    localparam real FILTER_RAD_S = 2.0*PI*10.0e9;

    // ------------------------------------------------------------------------
    // Observed values
    // ------------------------------------------------------------------------

    real centre_hz     [0:CODES-1];
    real centre_low_hz [0:CODES-1];
    real vdet;
    real vbest;
    real v_pin;
    real envelope;

    // ------------------------------------------------------------------------
    // Calibration logic
    // ------------------------------------------------------------------------

    logic above;
    logic det_reset;
    logic track;
    logic strobe;

    dulna_cal cal (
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

    // ------------------------------------------------------------------------
    // Continuous-time system of one code
    // ------------------------------------------------------------------------

    real a_cont     [0:STATES*STATES-1];
    real b_source   [0:STATES-1];
    real b_stage    [0:STATES-1];
    real b_stage_in [0:STATES-1];

    real omega;
    real trans_g;      // in-phase part of y21
    real trans_c;      // quadrature part of y21 as a transcapacitance
    real out_gain;
    real out_lead;

    // Small-signal stage of the mode being built
    real y11_re;
    real y11_im;
    real y21_re;
    real y21_im;
    real y22_re;
    real y22_im;

    // Square and cube of each mode, drain and input side
    real drain_g2 [0:MODES-1];
    real drain_g3 [0:MODES-1];
    real input_g2 [0:MODES-1];
    real input_g3 [0:MODES-1];

    // Stage of each mode, from its own fit. Powered down, the stage has no
    // transconductance, so the input and output conductances, square and
    // cube that come with it are zero as well, and the pin and tank keep the
    // high-gain capacitances. This leaves out the wake-up (the reference
    // recharges CG1, CG2 and the group MIMs in about 250 ns), the off
    // stage's feedthrough and leakage, and the sleep of the detector and
    // comparator. A change of mode takes effect within one step.
    task automatic stage_of(input int mode);
        case (mode)
            LOW: begin
                y11_re = Y11_LOW_RE_S;
                y11_im = Y11_LOW_IM_S;
                y21_re = Y21_LOW_RE_S;
                y21_im = Y21_LOW_IM_S;
                y22_re = Y22_LOW_RE_S;
                y22_im = Y22_LOW_IM_S;
                drain_g2[mode] = G2_LOW_S_PER_V;
                drain_g3[mode] = G3_LOW_S_PER_V2;
                input_g2[mode] = G2_IN_LOW_S_PER_V;
                input_g3[mode] = G3_IN_LOW_S_PER_V2;
            end
            OFF: begin
                y11_re = 0.0;
                y11_im = Y11_IM_S;
                y21_re = 0.0;
                y21_im = 0.0;
                y22_re = 0.0;
                y22_im = Y22_IM_S;
                drain_g2[mode] = 0.0;
                drain_g3[mode] = 0.0;
                input_g2[mode] = 0.0;
                input_g3[mode] = 0.0;
            end
            default: begin
                y11_re = Y11_RE_S;
                y11_im = Y11_IM_S;
                y21_re = Y21_RE_S;
                y21_im = Y21_IM_S;
                y22_re = Y22_RE_S;
                y22_im = Y22_IM_S;
                drain_g2[mode] = G2_S_PER_V;
                drain_g3[mode] = G3_S_PER_V2;
                input_g2[mode] = G2_IN_S_PER_V;
                input_g3[mode] = G3_IN_S_PER_V2;
            end
        endcase
        trans_g = y21_re;
        trans_c = y21_im/omega;
    endtask

    task automatic clear_system();
        for (int i = 0; i < STATES*STATES; i++)
            a_cont[i] = 0.0;
        for (int i = 0; i < STATES; i++) begin
            b_source[i]   = 0.0;
            b_stage[i]    = 0.0;
            b_stage_in[i] = 0.0;
        end
    endtask

    // The source samples are joined by ramps and then filtered, so that the
    // pin carries no images of the 40 GHz sampling. Unfiltered, the pin
    // samples would read up to 1.8% above the pin's own 2.44 GHz content
    // and the gain would read low by as much. The input is scaled so that
    // the carrier passes the ramps and the filter at unit gain.
    task automatic source_rows();
        real x;
        real droop;
        real filter_gain;
        x = PI*CARRIER_HZ*STEP_S;
        droop = ($sin(x)/x)*($sin(x)/x);
        x = omega/FILTER_RAD_S;
        filter_gain = 1.0/$sqrt(1.0 + x*x*x*x);

        a_cont[DRIVE*STATES + SLEW]  =  FILTER_RAD_S;
        a_cont[SLEW*STATES + DRIVE]  = -FILTER_RAD_S;
        a_cont[SLEW*STATES + SLEW]   = -$sqrt(2.0)*FILTER_RAD_S;
        b_source[SLEW]               =  FILTER_RAD_S/(droop*filter_gain);
    endtask

    // Source, 50 ohm and coupling MIM into the pin. The pin carries the
    // stage's fitted input admittance with its own square and cube, its
    // wiring and the choke. The nonlinear current of a common-gate stage is
    // drawn from the pin as well, and the source network turns its square
    // into sum and difference tones there, which the square mixes again into
    // third order. Without it IIP3 reads 1 to 7 dB high.
    task automatic input_rows();
        real series_r;
        real couple_c;
        real pin_c;
        real pin_g;
        series_r = SOURCE_R_OHM + COUPLE_R_OHM;
        couple_c = COUPLE_C_F;
        pin_c    = y11_im/omega + PIN_WIRE_C_F;
        pin_g    = y11_re;

        a_cont[COUPLE*STATES + COUPLE] = -1.0/(series_r*couple_c);
        a_cont[COUPLE*STATES + PIN]    = -1.0/(series_r*couple_c);
        a_cont[COUPLE*STATES + DRIVE]  =  1.0/(series_r*couple_c);

        a_cont[PIN*STATES + COUPLE]    = -1.0/(series_r*pin_c);
        a_cont[PIN*STATES + PIN]       = -(1.0/series_r + pin_g)/pin_c;
        a_cont[PIN*STATES + CHOKE]     = -1.0/(CURRENT_SCALE*pin_c);
        a_cont[PIN*STATES + DRIVE]     =  1.0/(series_r*pin_c);
        b_stage_in[PIN]                = -1.0/pin_c;

        a_cont[CHOKE*STATES + PIN]     =  CURRENT_SCALE/CHOKE_L_H;
        a_cont[CHOKE*STATES + CHOKE]   = -CHOKE_R_OHM/CHOKE_L_H;
    endtask

    // Parallel tank driven by the stage, its inductor with the coil's series
    // loss. The stage's drain current is y21 v_pin plus the fitted square
    // and cube, and it leaves the tank.
    task automatic tank_rows(input int mode, input int index);
        real tank_c;
        real tank_g;
        real centre;
        tank_c = (bank_c_f(index) + y22_im/omega + LOAD_C_F)*(1.0 + TANK_SHIFT_PCT/100.0);
        tank_g = bank_g_s(index) + y22_re + LOAD_G_S;

        for (int j = 0; j < STATES; j++)
            a_cont[TANK*STATES + j] = -trans_c*a_cont[PIN*STATES + j]/tank_c;
        a_cont[TANK*STATES + PIN]  += -trans_g/tank_c;
        a_cont[TANK*STATES + TANK] += -tank_g/tank_c;
        a_cont[TANK*STATES + COIL] += -1.0/(CURRENT_SCALE*tank_c);
        b_source[TANK]          = -trans_c*b_source[PIN]/tank_c;
        b_stage[TANK]           = -1.0/tank_c;
        b_stage_in[TANK]        = -trans_c*b_stage_in[PIN]/tank_c;

        a_cont[COIL*STATES + TANK]  =  CURRENT_SCALE/bank_l_h(index);
        a_cont[COIL*STATES + COIL]  = -bank_coil_r_ohm(index)/bank_l_h(index);

        centre = impedance_peak(tank_c, tank_g, bank_l_h(index), bank_coil_r_ohm(index));
        if (mode == HIGH)
            centre_hz[index] = centre;
        if (mode == LOW)
            centre_low_hz[index] = centre;
    endtask

    // Frequency of the largest tank impedance, by golden-section search
    function automatic real impedance_peak(input real c, input real g, input real l, input real r);
        real low;
        real high;
        real inner_low;
        real inner_high;
        real golden;
        golden = 0.5*($sqrt(5.0) - 1.0);
        low  = 0.8/(2.0*PI*$sqrt(l*c));
        high = 1.25/(2.0*PI*$sqrt(l*c));
        for (int i = 0; i < 100; i++) begin
            inner_low  = high - golden*(high - low);
            inner_high = low + golden*(high - low);
            if (admittance_squared(inner_low, c, g, l, r) < admittance_squared(inner_high, c, g, l, r))
                high = inner_high;
            else
                low = inner_low;
        end
        return 0.5*(low + high);
    endfunction

    function automatic real admittance_squared(input real hz, input real c, input real g,
                                               input real l, input real r);
        real w;
        real d;
        w = 2.0*PI*hz;
        d = r*r + w*w*l*l;
        return (g + r/d)*(g + r/d) + (w*c - w*l/d)*(w*c - w*l/d);
    endfunction

    // ------------------------------------------------------------------------
    // Matrix exponential
    // ------------------------------------------------------------------------
    // Scaling and squaring of a Taylor series. A trapezoidal step at 25 ps
    // would move the 2.44 GHz resonance by about 1.2%, which is one code.

    real m_arg  [0:WIDTH*WIDTH-1];
    real m_sum  [0:WIDTH*WIDTH-1];
    real m_term [0:WIDTH*WIDTH-1];
    real m_work [0:WIDTH*WIDTH-1];

    task automatic multiply_into_work(input bit square);
        real total;
        for (int i = 0; i < WIDTH; i++)
            for (int j = 0; j < WIDTH; j++) begin
                total = 0.0;
                for (int k = 0; k < WIDTH; k++)
                    if (square)
                        total += m_sum[i*WIDTH + k]*m_sum[k*WIDTH + j];
                    else
                        total += m_term[i*WIDTH + k]*m_arg[k*WIDTH + j];
                m_work[i*WIDTH + j] = total;
            end
    endtask

    task automatic matrix_exp();
        real norm;
        real row;
        real scale;
        int  squarings;

        norm = 0.0;
        for (int i = 0; i < WIDTH; i++) begin
            row = 0.0;
            for (int j = 0; j < WIDTH; j++)
                row += (m_arg[i*WIDTH + j] < 0.0) ? -m_arg[i*WIDTH + j] : m_arg[i*WIDTH + j];
            if (row > norm)
                norm = row;
        end
        squarings = 0;
        scale = 1.0;
        while (norm*scale > 0.5) begin
            scale = scale/2.0;
            squarings++;
        end
        for (int i = 0; i < WIDTH*WIDTH; i++) begin
            m_arg[i]  = m_arg[i]*scale;
            m_sum[i]  = (i % (WIDTH + 1) == 0) ? 1.0 : 0.0;
            m_term[i] = m_sum[i];
        end

        for (int order = 1; order <= 18; order++) begin
            multiply_into_work(1'b0);
            for (int i = 0; i < WIDTH*WIDTH; i++) begin
                m_term[i] = m_work[i]/order;
                m_sum[i] += m_term[i];
            end
        end

        for (int s = 0; s < squarings; s++) begin
            multiply_into_work(1'b1);
            for (int i = 0; i < WIDTH*WIDTH; i++)
                m_sum[i] = m_work[i];
        end
    endtask

    // ------------------------------------------------------------------------
    // Discrete system of every mode and code
    // ------------------------------------------------------------------------
    // The source is a ramp between samples (first-order hold) and the
    // stage's nonlinear current is held over each step. System number
    // mode*CODES + code indexes the tables.

    localparam int SYSTEMS = MODES*CODES;

    real step_state  [0:SYSTEMS*STATES*STATES-1];
    real step_source [0:SYSTEMS*STATES-1];
    real step_stage  [0:SYSTEMS*STATES-1];
    real step_stage_in [0:SYSTEMS*STATES-1];
    real step_ramp   [0:SYSTEMS*STATES-1];
    real slope_state [0:SYSTEMS*STATES-1];
    real slope_source[0:SYSTEMS-1];
    real slope_stage [0:SYSTEMS-1];
    real slope_stage_in [0:SYSTEMS-1];

    task automatic build_codes();
        int system;
        omega    = 2.0*PI*CARRIER_HZ;
        out_gain = OUT_RE;
        out_lead = OUT_IM/omega;

        for (int mode = 0; mode < MODES; mode++) begin
            for (int index = 0; index < CODES; index++) begin
                system = mode*CODES + index;
                clear_system();
                stage_of(mode);
                source_rows();
                input_rows();
                tank_rows(mode, index);

                for (int i = 0; i < WIDTH*WIDTH; i++)
                    m_arg[i] = 0.0;
                for (int i = 0; i < STATES; i++) begin
                    for (int j = 0; j < STATES; j++)
                        m_arg[i*WIDTH + j] = a_cont[i*STATES + j]*STEP_S;
                    m_arg[i*WIDTH + SOURCE]   = b_source[i]*STEP_S;
                    m_arg[i*WIDTH + STAGE]    = b_stage[i]*STEP_S;
                    m_arg[i*WIDTH + STAGE_IN] = b_stage_in[i]*STEP_S;
                end
                m_arg[SOURCE*WIDTH + RAMP] = 1.0;
                matrix_exp();

                for (int i = 0; i < STATES; i++) begin
                    for (int j = 0; j < STATES; j++)
                        step_state[system*STATES*STATES + i*STATES + j] = m_sum[i*WIDTH + j];
                    step_source[system*STATES + i]   = m_sum[i*WIDTH + SOURCE];
                    step_stage[system*STATES + i]    = m_sum[i*WIDTH + STAGE];
                    step_stage_in[system*STATES + i] = m_sum[i*WIDTH + STAGE_IN];
                    step_ramp[system*STATES + i]     = m_sum[i*WIDTH + RAMP];
                    slope_state[system*STATES + i]   = a_cont[TANK*STATES + i];
                end
                slope_source[system]   = b_source[TANK];
                slope_stage[system]    = b_stage[TANK];
                slope_stage_in[system] = b_stage_in[TANK];
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Detector transfer
    // ------------------------------------------------------------------------

    function automatic real detector_level(input real amplitude);
        int  last;
        real weight;
        last = DET_POINTS - 1;
        for (int i = 1; i < DET_POINTS; i++)
            if (amplitude <= det_amplitude_v(i) || i == last) begin
                weight = (amplitude - det_amplitude_v(i-1))
                       / (det_amplitude_v(i) - det_amplitude_v(i-1));
                return det_level_v(i-1) + weight*(det_level_v(i) - det_level_v(i-1));
            end
        return det_level_v(last);
    endfunction

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------

    real state      [0:STATES-1];
    real next_state [0:STATES-1];
    real source_held;
    real stage_held;
    real stage_in_held;
    real reset_since;
    real settle_gain;
    bit  asleep;

    task automatic advance();
        int  mode;
        int  system;
        int  base;
        real source_now;
        real total;
        real tank_slope;

        mode       = (pd === 1'b1) ? OFF : (gain_low === 1'b1) ? LOW : HIGH;
        system     = mode*CODES + ($isunknown(code) ? 7 : int'(code));
        base       = system*STATES;
        source_now = rf_source;

        for (int i = 0; i < STATES; i++) begin
            total = step_source[base + i]*source_held
                  + step_stage[base + i]*stage_held
                  + step_stage_in[base + i]*stage_in_held
                  + step_ramp[base + i]*(source_now - source_held);
            for (int j = 0; j < STATES; j++)
                total += step_state[system*STATES*STATES + i*STATES + j]*state[j];
            next_state[i] = total;
        end
        for (int i = 0; i < STATES; i++)
            state[i] = next_state[i];

        source_held   = source_now;
        v_pin         = state[PIN];
        stage_held    = drain_g2[mode]*v_pin*v_pin + drain_g3[mode]*v_pin*v_pin*v_pin;
        stage_in_held = input_g2[mode]*v_pin*v_pin + input_g3[mode]*v_pin*v_pin*v_pin;

        tank_slope = slope_source[system]*source_now + slope_stage[system]*stage_held
                   + slope_stage_in[system]*stage_in_held;
        for (int j = 0; j < STATES; j++)
            tank_slope += slope_state[base + j]*state[j];
        out      = out_gain*state[TANK] + out_lead*tank_slope;
        envelope = $sqrt(state[TANK]*state[TANK] + (tank_slope/omega)*(tank_slope/omega));

        // Detector, idle after det_reset has stayed high past its timer
        asleep = det_reset && ($realtime - reset_since >= DET_SLEEP_NS);
        if (asleep)
            vdet = 0.0;
        else
            vdet += settle_gain*(detector_level(envelope) - vdet);

        if (track)
            vbest = vdet;
    endtask

    always @(posedge det_reset)
        reset_since <= $realtime;

    // Decision at the strobe, held by the output latch until the next one
    always @(posedge strobe)
        above <= (vdet > vbest + COMPARATOR_OFFSET);

    // The source is read half a step after each multiple of 25 ps, so that
    // a caller updating it on the 25 ps grid has always written it.
    initial begin
        for (int i = 0; i < STATES; i++)
            state[i] = 0.0;
        source_held = 0.0;
        stage_held  = 0.0;
        stage_in_held = 0.0;
        reset_since = 0.0;
        vdet        = 0.0;
        vbest       = 0.0;
        v_pin       = 0.0;
        envelope    = 0.0;
        out         = 0.0;
        above       = 1'b0;
        asleep      = 1'b1;
        settle_gain = 1.0 - $exp(-STEP_S*1.0e9/DET_TAU_NS);
        build_codes();
        #0.0125;
        forever begin
            advance();
            #0.025;
        end
    end

endmodule
