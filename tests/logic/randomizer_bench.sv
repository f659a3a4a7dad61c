// randomizer self-checking bench
`timescale 1ns / 1ps

module randomizer_bench;

    localparam int MAX_VECTORS = 8192;

    logic        clk = 1'b0;
    logic        rst;
    logic [1:0]  mode;
    logic [11:0] sel;
    logic [15:0] vectors [MAX_VECTORS];
    int          count;
    int          failures = 0;
    int          checks = 0;
    string       path;

    randomizer dut (.clk(clk), .rst(rst), .mode(mode), .sel(sel));

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors= file");
            $finish(1);
        end
        for (int i = 0; i < MAX_VECTORS; i++) vectors[i] = 16'hxxxx;
        $readmemh(path, vectors);
        count = 0;
        while (count < MAX_VECTORS && !$isunknown(vectors[count])) count++;
        if (count == 0) begin
            $display("error: no vectors read from %s", path);
            $finish(1);
        end
        $display("running %0d vectors", count);

        // apply inputs at the falling edge, check after the rising one
        for (int i = 0; i < count; i++) begin
            rst = vectors[i][14];
            mode = vectors[i][13:12];
            #10 clk = 1'b1;
            #1;
            checks++;
            if (sel !== vectors[i][11:0]) begin
                failures++;
                if (failures <= 10)
                    $display("cycle %0d: rst %b mode %0d sel %03h, model %03h", i, rst, mode, sel,
                             vectors[i][11:0]);
            end
            #9 clk = 1'b0;
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
