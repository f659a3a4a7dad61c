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

    // report progress in the simulator's log every 32 clocks after reset
    int unsigned clocks;
    always_ff @(posedge controls[3]) begin
        if (controls[2]) begin
            clocks <= 0;
        end else begin
            clocks <= clocks + 1;
            if ((clocks + 1) % 32 == 0)
                $display("randomizer: %0d clock cycles after reset", clocks + 1);
        end
    end

endmodule
