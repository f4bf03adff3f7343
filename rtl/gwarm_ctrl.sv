// -----------------------------------------------------------------------------
// gwarm_ctrl.sv  cycle, write-enable and address registers
// -----------------------------------------------------------------------------

module gwarm_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic CE,
    input  logic WE,
    input  logic A0,
    input  logic A1,
    input  logic A2,
    input  logic A3,
    input  logic DONE,
    output logic START,
    output logic RD,
    output logic PCH_N,
    output logic WDE,
    output logic AQ0,
    output logic AQ1,
    output logic AQ2,
    output logic AQ3
);

    logic cycle_q;
    logic write_q;
    logic write_cycle_q;
    logic cycle_clear_n;

    // Cycle flip-flop
    // DONE clears the cycle asynchronously, so the self-timed chain hands the
    // cycle back without waiting for the next clock edge.
    assign cycle_clear_n = RST_N & ~DONE;

    always_ff @(posedge CLK or negedge cycle_clear_n) begin
        if (!cycle_clear_n)
            cycle_q <= 1'b0;
        else if (CE)
            cycle_q <= 1'b1;
    end

    // Write-driver enable flip-flop
    // WDE leaves a register of its own, at the clock edge like PCH_N and
    // ahead of the buffered START, so no gate of the synthesised netlist sits
    // between CLK and the write drivers.
    always_ff @(posedge CLK or negedge cycle_clear_n) begin
        if (!cycle_clear_n)
            write_cycle_q <= 1'b0;
        else if (CE)
            write_cycle_q <= WE;
    end

    // Write-enable and address registers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            write_q <= 1'b0;
            AQ0     <= 1'b0;
            AQ1     <= 1'b0;
            AQ2     <= 1'b0;
            AQ3     <= 1'b0;
        end else begin
            write_q <= WE;
            AQ0     <= A0;
            AQ1     <= A1;
            AQ2     <= A2;
            AQ3     <= A3;
        end
    end

    // Outputs
    assign START = cycle_q;
    assign PCH_N = cycle_q;
    assign RD    = ~write_q;
    assign WDE   = write_cycle_q;

endmodule
