// ============================================================================
// model_params_missing.svh   stand-in values without the cube
// ============================================================================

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
