// -----------------------------------------------------------------------------
// logic_fatal_tb.sv  logic bench stand-in, stopped by an error
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stand-in stopped");
    end
endmodule
