`timescale 1ns / 1ps

// d_cosim maps the first node of its list to the top bit of a port, and Verilator's
// generator reorders ports, so the logic sees one input vector and one output vector
module kenola_align_cosim (
    input  logic [12:0] inputs,
    output logic [5:0]  outputs
);

    kenola_align align (
        .clk   (inputs[12]),
        .rst_n (inputs[11]),
        .raw   (inputs[10:0]),
        .d     (outputs)
    );

endmodule
