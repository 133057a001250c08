// ============================================================================
// dulna_cal_cosim.sv    dulna_cal wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// vlnggen sorts the ports of the top module, so every signal travels in one
// input and one output vector. d_cosim connects its first node to the most
// significant bit of each vector.
module dulna_cal_cosim (
    input  logic [8:0] in_vec,
    output logic [7:0] out_vec
);

    localparam logic [7:0] HIGH_AT_RESET = 8'b0111_1000;

    logic [7:0] outputs;

    dulna_cal core (
        .clk           (in_vec[8]),
        .rst_n         (in_vec[7]),
        .enable        (in_vec[6]),
        .override_en   (in_vec[5]),
        .override_code (in_vec[4:1]),
        .above         (in_vec[0]),
        .code          (outputs[7:4]),
        .det_reset     (outputs[3]),
        .track         (outputs[2]),
        .strobe        (outputs[1]),
        .done          (outputs[0])
    );

    // d_cosim holds every output low until its first time step, so also at
    // the DC operating point. The bits that reset high (code 7, det_reset)
    // are sent inverted and inverted back by the netlist, so the operating
    // point sees the reset state.
    assign out_vec = outputs ^ HIGH_AT_RESET;

endmodule
