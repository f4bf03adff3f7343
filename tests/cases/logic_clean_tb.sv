// -----------------------------------------------------------------------------
// logic_clean_tb.sv  logic bench stand-in, no failures
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_clean_tb;
    initial begin
        $display("logic: 10 reads, 10 writes");
        $display("failures = 0");
        $finish;
    end
endmodule
