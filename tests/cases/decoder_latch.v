// A decoder whose output register is a latch, for the synthesis check's test
module dac8_decoder (
    input  wire       clk,
    input  wire [3:0] code,
    output reg  [3:0] b
);
    always @(*)
        if (clk) b = code;
endmodule
