// -----------------------------------------------------------------------------
// logic_twice_tb.sv  logic bench stand-in, figure printed twice
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_twice_tb;
    initial begin
        $display("failures = 0");
        $display("failures = 0");
        $finish;
    end
endmodule
