// -----------------------------------------------------------------------------
// model_unknown_tb.sv  unknown inputs at a clock edge reach memory or Q
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_unknown_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real SETUP_NS  = 4.0;

    logic        CLK;
    logic        RST_N;
    logic        CE;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    logic [1:0]  TRIM;
    wire  [15:0] Q;

    gwarm dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .A     (A),
        .D     (D),
        .TRIM  (TRIM),
        .Q     (Q)
    );

    int checks = 0;
    int failed = 0;

    // One cycle: inputs SETUP_NS before the edge, Q read at the end
    task cycle(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
        CE = enable;
        WE = write;
        A  = address;
        D  = data;
        #(SETUP_NS);
        CLK = 1'b1;
        #(PERIOD_NS / 2.0);
        CLK = 1'b0;
        #(PERIOD_NS / 2.0 - SETUP_NS);
    endtask

    task expect_q(input string name, input logic [15:0] expected);
        checks++;
        if (Q !== expected) begin
            failed++;
            $display("%s: Q = %b, expected %b", name, Q, expected);
        end else begin
            $display("%s: ok", name);
        end
    endtask

    initial begin
        CLK   = 1'b0;
        RST_N = 1'b0;
        TRIM  = 2'd0;
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        RST_N = 1'b1;

        cycle(1'b1, 1'b1, 4'd3, 16'h1234);
        cycle(1'b1, 1'b1, 4'd4, 16'h00ff);
        cycle(1'b1, 1'b1, 4'd6, 16'h0f0f);
        cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        expect_q("known read", 16'h1234);

        // CE unknown on a write: the word may or may not have changed
        cycle(1'bx, 1'b1, 4'd3, 16'h1235);
        cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        expect_q("CE unknown, write", 16'b0001_0010_0011_010x);

        // CE unknown on a read: Q may or may not have moved
        cycle(1'bx, 1'b0, 4'd4, 16'h0000);
        expect_q("CE unknown, read", 16'hxxxx);

        // WE unknown: Q unknown, and the word may have been written
        cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        cycle(1'b1, 1'bx, 4'd4, 16'h01ff);
        expect_q("WE unknown, Q", 16'hxxxx);
        cycle(1'b1, 1'b0, 4'd4, 16'h0000);
        expect_q("WE unknown, word", 16'b0000_000x_1111_1111);

        // Address unknown: rows 4 and 6 both possible
        cycle(1'b1, 1'b1, 4'd4, 16'h00ff);
        cycle(1'b1, 1'b0, 4'b01x0, 16'h0000);
        expect_q("A unknown, read", 16'b0000_xxxx_xxxx_1111);

        // Data unknown in one bit
        cycle(1'b1, 1'b1, 4'd6, 16'b0000_1111_0000_x111);
        cycle(1'b1, 1'b0, 4'd6, 16'h0000);
        expect_q("D unknown, word", 16'b0000_1111_0000_x111);

        $display("checks = %0d, failed = %0d", checks, failed);
        $finish;
    end

endmodule
