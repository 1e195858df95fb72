`timescale 1ns / 1ps

// one input and one output vector, as ngspice's d_cosim expects
module decimator_cosim (
    input  logic [14:0] pins_in,
    output logic [26:0] pins_out
);

    // pins_in = {clk, rst_n, mode, chop_en, conv_len[9:0], v}, pins_out = {data[23:0], valid, rst, chop}
    decimator core (
        .clk      (pins_in[14]),
        .rst_n    (pins_in[13]),
        .mode     (pins_in[12]),
        .chop_en  (pins_in[11]),
        .conv_len (pins_in[10:1]),
        .v        (pins_in[0]),
        .data     (pins_out[26:3]),
        .valid    (pins_out[2]),
        .rst      (pins_out[1]),
        .chop     (pins_out[0])
    );

endmodule
