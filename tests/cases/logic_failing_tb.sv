// -----------------------------------------------------------------------------
// logic_failing_tb.sv  logic bench stand-in, three failures
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_failing_tb;
    initial begin
        $display("failures = 3");
        $finish;
    end
endmodule
