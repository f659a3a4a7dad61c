// randomizer for ngspice d_cosim
`timescale 1ns / 1ps

// One input vector {clk, rst, mode[1:0]} and one output vector sel[11:0], because d_cosim
// with more vectors can reorder ports.
module randomizer_cosim (
    input  logic [3:0]  controls,
    output logic [11:0] sel
);

    randomizer core (
        .clk  (controls[3]),
        .rst  (controls[2]),
        .mode (controls[1:0]),
        .sel  (sel)
    );

endmodule
