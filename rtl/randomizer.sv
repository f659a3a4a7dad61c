// butterfly randomizer select generator
`timescale 1ns / 1ps

module randomizer #(
    parameter logic [23:0] SEED = 24'h5A3C96
) (
    input  logic        clk,
    input  logic        rst,
    input  logic [1:0]  mode,
    output logic [11:0] sel
);

    localparam logic [1:0] MODE_OFF = 2'd0;
    localparam logic [1:0] MODE_ON = 2'd1;
    localparam logic [1:0] MODE_CALIBRATE = 2'd2;
    localparam logic [23:0] FEEDBACK = 24'h1D872B;

    logic [23:0] state;
    logic [6:0]  count;
    logic        step;

    // step every cycle when on, once every 128 cycles when calibrating
    always_comb begin
        case (mode)
            MODE_OFF:       step = 1'b0;
            MODE_ON:        step = 1'b1;
            MODE_CALIBRATE: step = (count == 7'd127);
            default:        step = 1'b0;
        endcase
    end

    // shift left with a zero in, fold the constant in when a one leaves the top
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state <= SEED;
        end else if (step) begin
            state <= {state[22:0], 1'b0} ^ (state[23] ? FEEDBACK : 24'h0);
        end
    end

    // count cycles in calibrate mode only
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            count <= 7'd0;
        end else if (mode == MODE_CALIBRATE) begin
            count <= count + 7'd1;
        end else begin
            count <= 7'd0;
        end
    end

    // take the odd register bits, zero when off
    always_comb begin
        for (int k = 0; k < 12; k++) begin
            sel[k] = (mode == MODE_ON || mode == MODE_CALIBRATE) ? state[2 * k + 1] : 1'b0;
        end
    end

endmodule
