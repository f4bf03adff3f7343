// -----------------------------------------------------------------------------
// logic_stub_model.sv  stand-in for the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_stub_model;

endmodule
