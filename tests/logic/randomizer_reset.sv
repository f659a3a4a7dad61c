// randomizer reset test
`timescale 1ns / 1ps

module randomizer_reset;

    logic        clk = 1'b0;
    logic        rst = 1'b0;
    logic [1:0]  mode;
    logic [11:0] sel;
    int          unknown = 0;
    int          samples = 0;

    randomizer dut (.clk(clk), .rst(rst), .mode(mode), .sel(sel));

    always #10 clk = ~clk;

    // count unknown output bits at every sample taken after reset
    task automatic sample();
        samples++;
        for (int k = 0; k < 12; k++) if ($isunknown(sel[k])) unknown++;
    endtask

    initial begin
        // start from power-up state, with the clock running and no reset
        mode = 2'd1;
        repeat (3) @(posedge clk);
        #2 rst = 1'b1;
        #30 rst = 1'b0;

        // every mode, several cycles each, through calibrate's first step
        for (int m = 0; m < 4; m++) begin
            mode = m[1:0];
            repeat (140) begin
                @(posedge clk);
                #1 sample();
            end
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
