// Switch lines of the calibration's one-hot pass: each MSB cell alone on OUTP in turn, every
// other thermometer and binary line low, for CYCLES clock cycles a cell as the engine will hold
// them. After the last cell every line stays low.

`timescale 1ns / 1ps

module onehot_pass #(
    parameter CELLS = 15,
    parameter CYCLES = 6
) (
    input  wire              clk,
    input  wire              rst_n,
    output reg  [CELLS-1:0]  t,
    output reg  [3:0]        b
);

    reg [7:0] selected;
    reg [3:0] cycle;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            selected <= 8'd0;
            cycle <= 4'd0;
            t <= {CELLS{1'b0}};
            b <= 4'd0;
        end else begin
            t <= (selected < CELLS) ? ({{(CELLS-1){1'b0}}, 1'b1} << selected) : {CELLS{1'b0}};
            if (selected < CELLS) begin
                if (cycle == CYCLES - 1) begin
                    cycle <= 4'd0;
                    selected <= selected + 8'd1;
                end else begin
                    cycle <= cycle + 4'd1;
                end
            end
        end
    end

endmodule
