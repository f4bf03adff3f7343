// -----------------------------------------------------------------------------
// gwarm_logic_tb.sv  random reads and writes against a reference memory
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module gwarm_logic_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real SETUP_NS  = 4.0;
    localparam real HOLD_NS   = 0.2;
    localparam real CHECK_NS  = 5.5;
    localparam int  CYCLES    = 4000;
    localparam int  SEED      = 4242;

    logic        CLK;
    logic        RST_N;
    logic        CE;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    logic [1:0]  TRIM;
    wire  [15:0] Q;

    gwarm dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .A     (A),
        .D     (D),
        .TRIM  (TRIM),
        .Q     (Q)
    );

    logic [15:0] reference [16];
    logic [15:0] q_expected;
    int          seed = SEED;
    int          failures;
    int          reads;
    int          writes;
    int          standby;
    int          stopped;

    function int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // ------------------------------------------------------------------ one slot
    // Inputs are set SETUP_NS before the edge and made unknown HOLD_NS after
    // it, so that any use of a pin outside its register shows as X. TRIM is
    // static and stays driven. Q is checked CHECK_NS after the edge.
    task slot(input bit clock, input bit enable, input bit write, input int address,
              input logic [15:0] data, input int trim);
        CE   = enable;
        WE   = write;
        A    = address;
        D    = data;
        TRIM = trim;
        #(SETUP_NS);
        if (clock)
            CLK = 1'b1;
        #(HOLD_NS);
        CE = 1'bx;
        WE = 1'bx;
        A  = 'x;
        D  = 'x;
        #(PERIOD_NS / 2.0 - HOLD_NS);
        CLK = 1'b0;
        #(CHECK_NS - PERIOD_NS / 2.0);

        if (clock && enable && write) begin
            reference[address] = data;
            writes++;
        end else if (clock && enable) begin
            q_expected = reference[address];
            reads++;
        end else if (!clock) begin
            stopped++;
        end else begin
            standby++;
        end

        if (Q !== q_expected) begin
            failures++;
            if (failures <= 10)
                $display("logic: at %0.1f ns Q = %h, expected %h (%s word %0d)", $realtime, Q, q_expected,
                         (clock && enable) ? (write ? "write" : "read") : "idle", address);
        end
        #(PERIOD_NS - SETUP_NS - CHECK_NS);
    endtask

    // ------------------------------------------------------------------ sequence
    initial begin
        int address;
        int kind;
        int gap;
        bit last_write;

        CLK   = 1'b0;
        RST_N = 1'b0;
        CE    = 1'b0;
        WE    = 1'b0;
        A     = '0;
        D     = '0;
        TRIM  = '0;
        q_expected = '0;
        #(PERIOD_NS) RST_N = 1'b1;
        #(PERIOD_NS);

        // Fill every word
        for (int row = 0; row < 16; row++)
            slot(1, 1, 1, row, $random(seed), pick(4));

        // Random traffic
        address    = 0;
        last_write = 0;
        for (int n = 0; n < CYCLES; n++) begin
            kind = pick(100);
            if (kind < 8) begin
                slot(1, 0, pick(2), pick(16), $random(seed), pick(4));
                last_write = 0;
            end else if (kind < 12) begin
                gap = 1 + pick(3);
                for (int k = 0; k < gap; k++)
                    slot(0, pick(2), pick(2), pick(16), $random(seed), pick(4));
                last_write = 0;
            end else if (last_write && kind < 40) begin
                // Read back the word just written
                slot(1, 1, 0, address, $random(seed), pick(4));
                last_write = 0;
            end else begin
                if (pick(4) != 0)
                    address = pick(16);
                last_write = pick(2);
                slot(1, 1, last_write, address, $random(seed), pick(4));
            end
        end

        if (reads == 0 || writes == 0) begin
            $display("logic: no reads or no writes were made");
            failures++;
        end
        failures += dut.write_failures;
        $display("logic: %0d reads, %0d writes, %0d standby cycles, %0d with CLK stopped, %0d write failures",
                 reads, writes, standby, stopped, dut.write_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
