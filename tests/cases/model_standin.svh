// ============================================================================
// model_standin.svh          stand-in LNA values with known answers
// ============================================================================
// Every code is an ideal parallel RLC of 2 nH and 300 ohm. Code 6 has
// 2.13 pF, so it peaks at 2.438459 GHz, and each code steps by 46 fF. The
// stage is a real 25 mS with a cube of -0.5 A/V^3 and no square, and the
// output follows the tank exactly. In low gain the stage passes a quarter
// of the current and of the cube, and puts 900 ohm and one code step of
// capacitance on the tank, so code 6 peaks where code 7 does in high gain.

localparam real CARRIER_HZ         = 2.44e9;
localparam real SOURCE_R_OHM       = 50.0;
localparam real COUPLE_C_F         = 10.0e-12;
localparam real COUPLE_R_OHM       = 0.0;
localparam real PIN_WIRE_C_F       = 20.0e-15;
localparam real Y11_RE_S           = 25.0e-3;
localparam real Y11_IM_S           = 0.0;
localparam real CHOKE_L_H          = 10.0e-9;
localparam real CHOKE_R_OHM        = 15.0;
localparam real Y21_RE_S           = -25.0e-3;
localparam real Y21_IM_S           = 0.0;
localparam real G2_S_PER_V         = 0.0;
localparam real G3_S_PER_V2        = -0.5;
localparam real G2_IN_S_PER_V      = 0.0;
localparam real G3_IN_S_PER_V2     = 0.0;
localparam real Y22_RE_S           = 0.0;
localparam real Y22_IM_S           = 0.0;
localparam real LOAD_C_F           = 0.0;
localparam real LOAD_G_S           = 0.0;
localparam real OUT_RE             = 1.0;
localparam real OUT_IM             = 0.0;
localparam real Y11_LOW_RE_S       = 25.0e-3;
localparam real Y11_LOW_IM_S       = 0.0;
localparam real Y21_LOW_RE_S       = -6.25e-3;
localparam real Y21_LOW_IM_S       = 0.0;
localparam real Y22_LOW_RE_S       = 1.0/900.0;
localparam real Y22_LOW_IM_S       = 2.0*3.14159265358979*2.44e9*46.0e-15;
localparam real G2_LOW_S_PER_V     = 0.0;
localparam real G3_LOW_S_PER_V2    = -0.125;
localparam real G2_IN_LOW_S_PER_V  = 0.0;
localparam real G3_IN_LOW_S_PER_V2 = 0.0;
localparam real DET_TAU_NS         = 5.0;
localparam real DET_SLEEP_NS       = 35.0;
localparam int  DET_POINTS         = 3;

function automatic real bank_c_f(input int index);
    return 2.13e-12 + (index - 6)*46.0e-15;
endfunction

function automatic real bank_l_h(input int index);
    return 2.0e-9;
endfunction

function automatic real bank_coil_r_ohm(input int index);
    return 0.0;
endfunction

function automatic real bank_g_s(input int index);
    return 1.0/300.0;
endfunction

function automatic real det_amplitude_v(input int index);
    case (index)
        0:       return 0.0;
        1:       return 0.1;
        default: return 0.3;
    endcase
endfunction

function automatic real det_level_v(input int index);
    case (index)
        0:       return 0.3;
        1:       return 0.4;
        default: return 0.6;
    endcase
endfunction
