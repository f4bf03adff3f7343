// -----------------------------------------------------------------------------
// logic_stub_ctrl.sv  stand-in for the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_stub_ctrl;

endmodule
