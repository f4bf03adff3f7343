// -----------------------------------------------------------------------------
// logic_silent_tb.sv  logic bench stand-in, no figure
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_silent_tb;
    initial
        $finish;
endmodule
