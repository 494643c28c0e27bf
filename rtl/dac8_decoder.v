// Binary-to-thermometer decoder of the segmented current-steering DAC.
// The upper M bits of the code become 2^M - 1 thermometer lines, where line j is high
// when the upper code is above j, and the lower B bits pass through as binary lines.
// Every line leaves the same register on the rising clock edge, so the thermometer and
// binary switches change together. rst_n low clears every line, which steers all cells to OUTN.

`timescale 1ns / 1ps

module dac8_decoder #(
    parameter M = 4,
    parameter B = 4
) (
    input  wire                  clk,
    input  wire                  rst_n,
    input  wire [M + B - 1:0]    code,
    output reg  [(1 << M) - 2:0] t,
    output reg  [B - 1:0]        b
);

    localparam LINES = (1 << M) - 1;

    // Parameter range
    // A module that does not exist stops Icarus, Verilator and yosys alike at elaboration,
    // with its name as the message, because Verilog-2005 has no $error.
    generate
        if (M < 1 || M > 8) begin : m_check
            dac8_decoder_parameter_M_outside_1_to_8 refused ();
        end
        if (B < 1 || B > 8) begin : b_check
            dac8_decoder_parameter_B_outside_1_to_8 refused ();
        end
    endgenerate

    // Thermometer lines
    wire [M - 1:0]     upper = code[M + B - 1:B];
    wire [LINES - 1:0] thermometer;

    genvar j;
    generate
        for (j = 0; j < LINES; j = j + 1) begin : line
            localparam [M - 1:0] INDEX = j;
            assign thermometer[j] = upper > INDEX;
        end
    endgenerate

    // Output register
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t <= {LINES{1'b0}};
            b <= {B{1'b0}};
        end else begin
            t <= thermometer;
            b <= code[B - 1:0];
        end
    end

endmodule
