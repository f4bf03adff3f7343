// -----------------------------------------------------------------------------
// gwarm_access_tb.sv  model access time, word 15 read as 1 and 0
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module gwarm_access_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real FIRST_NS  = 3.0;
    localparam real SETUP_NS  = 4.0;
    localparam real SAMPLE_NS = 2.0;
    localparam int  CYCLES    = 6;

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

    real edge_time [CYCLES];
    real  q15_change [CYCLES];
    logic q15_first  [CYCLES];
    int  q_moves [CYCLES];
    int  cycle = -1;
    int  errors = 0;

    function real edge_of(input int k);
        return FIRST_NS + k * PERIOD_NS;
    endfunction

    // ------------------------------------------------------------------ clock
    initial begin
        CLK = 1'b0;
        #(FIRST_NS);
        forever begin
            CLK = 1'b1;
            #(PERIOD_NS / 2.0);
            CLK = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    always @(posedge CLK) begin
        cycle++;
        if (cycle < CYCLES)
            edge_time[cycle] = $realtime;
    end

    // ------------------------------------------------------------------ sequence
    // Word 15 throughout. Cycle 0 writes 0, cycle 1 reads it, cycle 2 writes 1,
    // cycle 3 reads 1, cycle 4 writes 0 and cycle 5 reads 0. Inputs change
    // SETUP_NS before each edge.
    initial begin
        RST_N = 1'b0;
        CE    = 1'b1;
        WE    = 1'b1;
        A     = 4'd15;
        TRIM  = 2'd0;
        D     = '0;
        #(FIRST_NS - 1.0) RST_N = 1'b1;
        for (int k = 1; k < CYCLES; k++) begin
            #(edge_of(k) - SETUP_NS - $realtime);
            WE = (k % 2 == 0);
            if (k == 2)
                D = '1;
            if (k == 4)
                D = '0;
        end
    end

    // ------------------------------------------------------------------ output watch
    initial
        for (int k = 0; k < CYCLES; k++) begin
            q15_change[k] = -1.0;
            q_moves[k]    = 0;
        end

    always @(Q) begin
        if (RST_N === 1'b1 && cycle >= 0 && cycle < CYCLES)
            q_moves[cycle]++;
    end

    always @(Q[15]) begin
        if (RST_N === 1'b1 && cycle >= 0 && cycle < CYCLES && q15_change[cycle] < 0.0) begin
            q15_change[cycle] = $realtime;
            q15_first[cycle]  = Q[15];
        end
    end

    // ------------------------------------------------------------------ checks
    real dv_min_mv;
    real margin_min_ps;

    initial begin
        dv_min_mv     = 1.0e9;
        margin_min_ps = 1.0e9;
        for (int k = 0; k < CYCLES; k++) begin
            #(edge_of(k + 1) - SAMPLE_NS - $realtime);
            if (k % 2 == 0) begin
                margin_min_ps = (1000.0 * dut.write_margin_ns < margin_min_ps) ? 1000.0 * dut.write_margin_ns : margin_min_ps;
                if (q_moves[k] != 0) begin
                    $display("error: Q moved during the write of cycle %0d", k);
                    errors++;
                end
            end else begin
                if (k > 1)
                    dv_min_mv = (dut.dv_sae_mv < dv_min_mv) ? dut.dv_sae_mv : dv_min_mv;
                for (int bit_index = 0; bit_index < 16; bit_index++)
                    if (Q[bit_index] !== ((k == 3) ? 1'b1 : 1'b0)) begin
                        $display("error: bit %0d read %b in cycle %0d, expected %0d",
                                 bit_index, Q[bit_index], k, (k == 3) ? 1 : 0);
                        errors++;
                    end
            end
        end

        if (dut.write_failures != 0) begin
            $display("error: %0d write failures in the model", dut.write_failures);
            errors++;
        end
        for (int k = 3; k < CYCLES; k += 2) begin
            if (q15_change[k] < 0.0) begin
                $display("error: Q15 never changed in the read of cycle %0d", k);
                errors++;
            end else if (q15_first[k] !== ((k == 3) ? 1'b1 : 1'b0)) begin
                $display("error: Q15 went to %b first in the read of cycle %0d", q15_first[k], k);
                errors++;
            end
        end

        if (errors != 0)
            $fatal(1, "access bench: %0d errors", errors);

        begin
            real rise_ns, fall_ns;
            rise_ns = q15_change[3] - edge_time[3];
            fall_ns = q15_change[5] - edge_time[5];
            $display("access_rise_ns = %.6f", rise_ns);
            $display("access_fall_ns = %.6f", fall_ns);
            $display("access_ns = %.6f", (rise_ns > fall_ns) ? rise_ns : fall_ns);
            $display("dv_bl_mv = %.6f", dv_min_mv);
            $display("write_margin_ps = %.6f", margin_min_ps);
        end
        $finish;
    end

endmodule
