// -----------------------------------------------------------------------------
// logic_garbled_tb.sv  logic bench stand-in, figure not a count
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_garbled_tb;
    initial begin
        $display("failures = x");
        $finish;
    end
endmodule
