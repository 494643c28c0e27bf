// Icarus bench of dac8_decoder, judged by tests/test_decoder.py from what it prints

`timescale 1ns / 1ps

module decoder_tb;
    parameter M = 4;
    parameter B = 4;

    localparam PERIOD = 100;
    localparam CODES = 1 << (M + B);

    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg [M + B - 1:0] code = {(M + B){1'b1}};
    wire [(1 << M) - 2:0] t;
    wire [B - 1:0] b;
    integer n;

    dac8_decoder #(.M(M), .B(B)) dut (.clk(clk), .rst_n(rst_n), .code(code), .t(t), .b(b));

    always #(PERIOD / 2) clk = ~clk;

    // events, with their times
    always @(posedge clk) $display("edge %0t", $time);
    always @(negedge rst_n) $display("reset_low %0t", $time);
    always @(t or b) $display("change %0t %b %b", $time, t, b);

    initial begin
        // reset state, with every code bit high over two edges
        #10 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 $display("reset %b %b", t, b);

        // every code, set half a period before the edge that loads it
        @(negedge clk) rst_n = 1'b1;
        for (n = 0; n < CODES; n = n + 1) begin
            @(negedge clk) code = n;
            @(posedge clk) #1 $display("code %0d %b %b", n, t, b);
        end

        // reset between edges clears the lines at once
        @(negedge clk) #10 rst_n = 1'b0;
        #1 $display("reset %b %b", t, b);
        $display("done");
        $finish(0);
    end
endmodule
