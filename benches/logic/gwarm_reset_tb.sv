// -----------------------------------------------------------------------------
// gwarm_reset_tb.sv  unknown outputs of the sequencer and Q after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module gwarm_reset_tb;

    localparam real PERIOD_NS  = 10.0;
    localparam real FIRST_NS   = 3.0;
    localparam real RELEASE_NS = 50.0;

    // ------------------------------------------------------------------ two cases
    // quiet:   CLK low and every input driven while RST_N is low
    // clocked: CLK running, CE high and the other inputs unknown while RST_N is low
    logic        RST_N;
    logic        quiet_clk,  clocked_clk;
    logic        quiet_ce,   clocked_ce;
    logic        quiet_we,   clocked_we;
    logic [3:0]  quiet_a,    clocked_a;
    logic [15:0] quiet_d,    clocked_d;
    logic [1:0]  quiet_trim, clocked_trim;
    wire  [15:0] quiet_q,    clocked_q;

    gwarm quiet (
        .CLK   (quiet_clk),
        .RST_N (RST_N),
        .CE    (quiet_ce),
        .WE    (quiet_we),
        .A     (quiet_a),
        .D     (quiet_d),
        .TRIM  (quiet_trim),
        .Q     (quiet_q)
    );

    gwarm clocked (
        .CLK   (clocked_clk),
        .RST_N (RST_N),
        .CE    (clocked_ce),
        .WE    (clocked_we),
        .A     (clocked_a),
        .D     (clocked_d),
        .TRIM  (clocked_trim),
        .Q     (clocked_q)
    );

    int unknown_outputs = 0;

    // Unknown bits among START, RD, PCH_N, WDE, AQ0..AQ3 and Q
    function int unknown_bits(input logic [7:0] sequencer, input logic [15:0] q);
        unknown_bits = 0;
        for (int i = 0; i < 8; i++)
            unknown_bits += $isunknown(sequencer[i]);
        for (int i = 0; i < 16; i++)
            unknown_bits += $isunknown(q[i]);
    endfunction

    task check(input string point);
        int quiet_count, clocked_count;
        quiet_count = unknown_bits({quiet.sequencer.START, quiet.sequencer.RD, quiet.sequencer.PCH_N,
                                    quiet.sequencer.WDE, quiet.sequencer.AQ3, quiet.sequencer.AQ2,
                                    quiet.sequencer.AQ1, quiet.sequencer.AQ0}, quiet_q);
        clocked_count = unknown_bits({clocked.sequencer.START, clocked.sequencer.RD, clocked.sequencer.PCH_N,
                                      clocked.sequencer.WDE, clocked.sequencer.AQ3, clocked.sequencer.AQ2,
                                      clocked.sequencer.AQ1, clocked.sequencer.AQ0}, clocked_q);
        if (quiet_count != 0)
            $display("reset: %0d unknown bits in the quiet case %s", quiet_count, point);
        if (clocked_count != 0)
            $display("reset: %0d unknown bits in the clocked case %s", clocked_count, point);
        unknown_outputs += quiet_count + clocked_count;
    endtask

    // ------------------------------------------------------------------ clocks
    initial begin
        clocked_clk = 1'b0;
        #(FIRST_NS);
        forever begin
            clocked_clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clocked_clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // The quiet case gets its first edge after the release
    initial begin
        quiet_clk = 1'b0;
        #(RELEASE_NS + FIRST_NS);
        forever begin
            quiet_clk = 1'b1;
            #(PERIOD_NS / 2.0);
            quiet_clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // ------------------------------------------------------------------ sequence
    // After the release both cases write word 5 and read it back.
    initial begin
        RST_N        = 1'b0;
        quiet_ce     = 1'b0;
        quiet_we     = 1'b0;
        quiet_a      = '0;
        quiet_d      = '0;
        quiet_trim   = '0;
        clocked_ce   = 1'b1;
        clocked_we   = 1'bx;
        clocked_a    = 'x;
        clocked_d    = 'x;
        clocked_trim = 'x;

        #(RELEASE_NS - 2.0);
        check("at the end of reset");
        {quiet_ce, quiet_we, quiet_a, quiet_d, quiet_trim}                = {1'b1, 1'b1, 4'd5, 16'ha5c3, 2'd0};
        {clocked_ce, clocked_we, clocked_a, clocked_d, clocked_trim}      = {1'b1, 1'b1, 4'd5, 16'h3c5a, 2'd0};
        #(2.0) RST_N = 1'b1;
        #(1.0) check("after the release");

        #(PERIOD_NS - 1.0) check("after a write");
        {quiet_we, clocked_we} = 2'b00;
        #(PERIOD_NS) check("after a read");

        // A known but wrong word is not an unknown output, so it stops the run
        if (!$isunknown({quiet_q, clocked_q}) && (quiet_q !== 16'ha5c3 || clocked_q !== 16'h3c5a))
            $fatal(1, "reset: word 5 read back %h and %h, expected a5c3 and 3c5a", quiet_q, clocked_q);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
