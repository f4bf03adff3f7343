// -----------------------------------------------------------------------------
// logic_syntax_tb.sv  logic bench stand-in, does not compile
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_syntax_tb;
    initial begin
        $display("failures = 0")
    end
endmodule
