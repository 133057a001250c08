// ============================================================================
// dulna_cal_cosim.sv    dulna_cal wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// vlnggen sorts the ports of the top module, so every signal travels in one
// input and one output vector. d_cosim connects its first node to the most
// significant bit of each vector.
module dulna_cal_cosim (
    input  logic [10:0] in_vec,
    output logic [8:0]  out_vec
);

    localparam logic [8:0] HIGH_AT_RESET = 9'b0_1111_0000;

    logic [8:0] outputs;

    dulna_cal core (
        .clk           (in_vec[10]),
        .rst_n         (in_vec[9]),
        .enable        (in_vec[8]),
        .override_en   (in_vec[7]),
        .override_code (in_vec[6:3]),
        .above         (in_vec[2]),
        .gain_low_req  (in_vec[1]),
        .pd            (in_vec[0]),
        .code          (outputs[8:5]),
        .det_reset     (outputs[4]),
        .track         (outputs[3]),
        .strobe        (outputs[2]),
        .done          (outputs[1]),
        .gain_low      (outputs[0])
    );

    // d_cosim holds every output low until its first time step, so also at
    // the DC operating point. The bits that reset high (code 7, det_reset)
    // are sent inverted and inverted back by the netlist, so the operating
    // point sees the reset state. gain_low resets low and is sent as it is.
    assign out_vec = outputs ^ HIGH_AT_RESET;

endmodule
