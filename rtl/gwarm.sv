// -----------------------------------------------------------------------------
// gwarm.sv  real-number model of the GWARM macro
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module gwarm (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [1:0]  TRIM,
    output logic [15:0] Q
);

    // ------------------------------------------------------------------ parameters
    localparam int  PARAMETER_COUNT = 21;
    localparam real BITLINE_STEP_NS = 0.005;

    real vdd_v;
    real t_clk_start_ns;
    real t_done_start_ns;
    real t_setup_ns;
    real t_wl_rise_ns;
    real t_wl_fall_ns;
    real t_pulse_ns [4];
    real t_sae_ns;
    real t_done_ns;
    real i_cell_ua;
    real c_bl_ff;
    real offset_mv;
    real dv_ref_mv;
    real t_q_rise_ns;
    real t_q_fall_ns;
    real tau_sense_ns;
    real t_write_ns;
    real t_precharge_ns;

    real cell_slope;

    string parameter_names  [PARAMETER_COUNT];
    real   parameter_values [PARAMETER_COUNT];
    bit    parameter_seen   [PARAMETER_COUNT];

    // ------------------------------------------------------------------ state
    logic        start, rd, pch_n, wde;
    logic [3:0]  aq;
    logic        seq_start, seq_rd, seq_pch_n, seq_wde;
    logic [3:0]  seq_aq;

    logic        wlen      = 1'b0;
    logic        sae       = 1'b0;
    logic        done      = 1'b0;
    logic [15:0] word_line = '0;

    logic [15:0] data_latch;
    logic [15:0] memory [16];
    logic [15:0] read_word;
    logic [3:0]  row_address;
    logic        access_write;
    bit          trim_unknown;

    real         wlen_rise_time;
    real         wlen_fall_time;
    real         wl_fall_due;

    real         bl       [16];
    real         blb      [16];
    real         bl_rate  [16];
    real         blb_rate [16];
    real         bitline_time;
    bit          precharging;
    bit          discharging;
    bit          driving;

    int          reset_count;

    // Figures read by the benches
    real         dv_sae_mv;
    real         write_margin_ns;
    int          write_failures;

    // ------------------------------------------------------------------ helpers
    function real real_min(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    function real real_max(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    function bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Plain decimal number with an optional exponent (1.5, -2, .25, 4e-3)
    function bit is_number(input string text);
        int i;
        bit mantissa;
        i = 0;
        mantissa = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            mantissa = 1;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                mantissa = 1;
            end
        end
        if (!mantissa)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            if (!(i < text.len() && is_digit(text[i])))
                return 0;
            while (i < text.len() && is_digit(text[i]))
                i++;
        end
        return i == text.len();
    endfunction

    function string strip_comment(input string line);
        strip_comment = line;
        for (int i = line.len() - 1; i >= 0; i--)
            if (line[i] == "#")
                strip_comment = line.substr(0, i - 1);
    endfunction

    function int parameter_index(input string name);
        parameter_index = -1;
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (parameter_names[i] == name)
                parameter_index = i;
    endfunction

    // Bitwise merge of two possible values: bits that differ become unknown
    function logic [15:0] merge(input logic [15:0] a, input logic [15:0] b);
        for (int i = 0; i < 16; i++)
            merge[i] = (a[i] === b[i]) ? a[i] : 1'bx;
    endfunction

    // A row is selected, possibly selected (unknown address bits) or not
    function logic row_selected(input int row, input logic [3:0] address);
        if (!$isunknown(address))
            return address == row[3:0];
        return (row[3:0] ==? address) ? 1'bx : 1'b0;
    endfunction

    // ------------------------------------------------------------------ parameter file
    initial begin : load_parameters
        string path, line, name, value, extra;
        int    file, count, index, number;

        parameter_names = '{"vdd_v", "t_clk_start_ns", "t_done_start_ns", "t_setup_ns",
                            "t_wl_rise_ns", "t_wl_fall_ns", "t_pulse0_ns", "t_pulse1_ns",
                            "t_pulse2_ns", "t_pulse3_ns", "t_sae_ns", "t_done_ns",
                            "i_cell_ua", "c_bl_ff", "offset_mv", "dv_ref_mv",
                            "t_q_rise_ns", "t_q_fall_ns", "tau_sense_ns", "t_write_ns",
                            "t_precharge_ns"};

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "gwarm: no parameter file, give +params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gwarm: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            line  = strip_comment(line);
            name  = "";
            value = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "gwarm: %s line %0d: expected a name and a value", path, number);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "gwarm: %s line %0d: unknown parameter %s", path, number, name);
            if (parameter_seen[index])
                $fatal(1, "gwarm: %s line %0d: %s is given twice", path, number, name);
            if (!is_number(value))
                $fatal(1, "gwarm: %s line %0d: value '%s' of %s is not a number", path, number, value, name);
            parameter_values[index] = value.atoreal();
            if (parameter_values[index] <= 0.0)
                $fatal(1, "gwarm: %s line %0d: %s must be positive", path, number, name);
            parameter_seen[index] = 1;
        end
        $fclose(file);

        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (!parameter_seen[i])
                $fatal(1, "gwarm: %s: parameter %s is missing", path, parameter_names[i]);

        vdd_v           = parameter_values[0];
        t_clk_start_ns  = parameter_values[1];
        t_done_start_ns = parameter_values[2];
        t_setup_ns      = parameter_values[3];
        t_wl_rise_ns    = parameter_values[4];
        t_wl_fall_ns    = parameter_values[5];
        t_pulse_ns[0]   = parameter_values[6];
        t_pulse_ns[1]   = parameter_values[7];
        t_pulse_ns[2]   = parameter_values[8];
        t_pulse_ns[3]   = parameter_values[9];
        t_sae_ns        = parameter_values[10];
        t_done_ns       = parameter_values[11];
        i_cell_ua       = parameter_values[12];
        c_bl_ff         = parameter_values[13];
        offset_mv       = parameter_values[14];
        dv_ref_mv       = parameter_values[15];
        t_q_rise_ns     = parameter_values[16];
        t_q_fall_ns     = parameter_values[17];
        tau_sense_ns    = parameter_values[18];
        t_write_ns      = parameter_values[19];
        t_precharge_ns  = parameter_values[20];

        // Cell slope, uA over fF is V/ns
        cell_slope = i_cell_ua / c_bl_ff;

        for (int col = 0; col < 16; col++) begin
            bl[col]  = vdd_v;
            blb[col] = vdd_v;
        end
        bitline_time = $realtime;
    end

    // ------------------------------------------------------------------ sequencer
    gwarm_ctrl sequencer (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .A0    (A[0]),
        .A1    (A[1]),
        .A2    (A[2]),
        .A3    (A[3]),
        .DONE  (done),
        .START (seq_start),
        .RD    (seq_rd),
        .PCH_N (seq_pch_n),
        .WDE   (seq_wde),
        .AQ0   (seq_aq[0]),
        .AQ1   (seq_aq[1]),
        .AQ2   (seq_aq[2]),
        .AQ3   (seq_aq[3])
    );

    // Sequencer output delays
    // Edges that follow a CLK rise take t_clk_start_ns. The end of the cycle,
    // cleared by DONE or by reset, takes t_done_start_ns.
    always @(seq_start) start <= #(seq_start === 1'b1 ? t_clk_start_ns : t_done_start_ns) seq_start;
    always @(seq_pch_n) pch_n <= #(seq_pch_n === 1'b1 ? t_clk_start_ns : t_done_start_ns) seq_pch_n;
    always @(seq_wde)   wde   <= #(seq_wde   === 1'b1 ? t_clk_start_ns : t_done_start_ns) seq_wde;
    always @(seq_rd)    rd    <= #(t_clk_start_ns) seq_rd;
    always @(seq_aq)    aq    <= #(t_clk_start_ns) seq_aq;

    // Unknown cycle enable
    // The sequencer takes an unknown CE as low and starts no cycle, which
    // would hide it. The word that the cycle may have written and the Q that
    // it may have read are marked unknown here instead.
    always @(posedge CLK) begin
        if (RST_N === 1'b1 && $isunknown(CE)) begin
            if (WE !== 1'b0)
                for (int row = 0; row < 16; row++)
                    if (row_selected(row, A) !== 1'b0)
                        memory[row] = merge(memory[row], D);
            if (WE !== 1'b1)
                Q = 'x;
        end
    end

    // ------------------------------------------------------------------ data-in latches
    always_latch begin
        if (!CLK)
            data_latch <= D;
    end

    // ------------------------------------------------------------------ pulse generator
    // WLEN rise, address set-up after START, pulse width at TRIM
    always @(posedge start) begin : pulse
        real width_ns;
        #(t_setup_ns);
        if (start === 1'b1) begin
            trim_unknown   = $isunknown(TRIM);
            width_ns       = trim_unknown ? t_pulse_ns[3] : t_pulse_ns[TRIM];
            access_write   = wde;
            wlen_rise_time = $realtime;
            wlen           = 1'b1;
            #(width_ns);
            wlen_fall_time = $realtime;
            wlen           = 1'b0;
        end
    end

    // SAE after WLEN fall, reads only
    always @(negedge wlen) begin
        #(t_sae_ns);
        if (start === 1'b1 && rd !== 1'b0)
            sae = rd;
    end

    // DONE after WLEN fall
    always @(negedge wlen) begin
        #(t_done_ns);
        if (start === 1'b1)
            done = 1'b1;
    end

    // End of cycle
    // A START cleared by reset cuts a pulse short, so its fall time is kept
    // for the write margin.
    always @(negedge start) begin
        if (wlen === 1'b1)
            wlen_fall_time = $realtime;
        wlen = 1'b0;
        sae  = 1'b0;
        done = 1'b0;
    end

    // ------------------------------------------------------------------ row decoder
    // Word-line rise. A pulse shorter than t_wl_rise_ns - t_wl_fall_ns never
    // turns the word line on, so the rise is dropped once its fall is past.
    always @(posedge wlen) begin : decode
        bit selected;
        row_address = aq;
        #(t_wl_rise_ns);
        if (wlen === 1'b1 || $realtime < wl_fall_due) begin
            advance_bitlines();
            read_word = 'x;
            selected  = 0;
            for (int row = 0; row < 16; row++) begin
                word_line[row] = row_selected(row, row_address);
                if (word_line[row] !== 1'b0) begin
                    read_word = selected ? merge(read_word, memory[row]) : memory[row];
                    selected  = 1;
                end
            end
            discharging = (access_write === 1'b0);
        end
    end

    // Word-line fall, end of the write
    always @(negedge wlen) begin
        wl_fall_due = $realtime + t_wl_fall_ns;
        #(t_wl_fall_ns);
        advance_bitlines();
        discharging = 0;
        word_line   = '0;
        if (access_write !== 1'b0)
            write_cells();
    end

    // ------------------------------------------------------------------ cells
    // Write margin at the far cell
    //   t_on   = t_pulse + t_wl_fall - t_wl_rise
    //   margin = t_on - t_write
    task write_cells;
        real         on_time_ns;
        logic [15:0] data;

        on_time_ns      = (wlen_fall_time + t_wl_fall_ns) - (wlen_rise_time + t_wl_rise_ns);
        write_margin_ns = on_time_ns - t_write_ns;

        data = data_latch;
        if (write_margin_ns < 0.0) begin
            data = 'x;
            if (access_write === 1'b1) begin
                write_failures++;
                $display("gwarm: write of word %0d failed at %0.3f ns, margin %0.1f ps",
                         row_address, $realtime, 1000.0 * write_margin_ns);
            end
        end
        if (trim_unknown)
            data = 'x;

        for (int row = 0; row < 16; row++) begin
            if (row_selected(row, row_address) === 1'b1 && access_write === 1'b1)
                memory[row] = data;
            else if (row_selected(row, row_address) !== 1'b0)
                memory[row] = merge(memory[row], data);
        end
    endtask

    // ------------------------------------------------------------------ bit lines
    // Read slope     dV/dt = i_cell / c_bl, on the side of the stored 0
    // Precharge      linear ramp to vdd over t_precharge after START falls
    // Write driver   bit line of the 0 data held at 0 while WDE is high
    task advance_bitlines;
        real elapsed;
        bit  restored;

        elapsed      = $realtime - bitline_time;
        bitline_time = $realtime;
        restored     = 1;
        for (int col = 0; col < 16; col++) begin
            if (precharging) begin
                bl[col]  = real_min(vdd_v, bl[col]  + bl_rate[col]  * elapsed);
                blb[col] = real_min(vdd_v, blb[col] + blb_rate[col] * elapsed);
                restored = restored && bl[col] >= vdd_v && blb[col] >= vdd_v;
            end else if (discharging) begin
                if (read_word[col] === 1'b0)
                    bl[col]  = real_max(0.0, bl[col]  - cell_slope * elapsed);
                if (read_word[col] === 1'b1)
                    blb[col] = real_max(0.0, blb[col] - cell_slope * elapsed);
            end
            if (driving) begin
                if (data_latch[col] === 1'b0)
                    bl[col]  = 0.0;
                if (data_latch[col] === 1'b1)
                    blb[col] = 0.0;
            end
        end
        if (precharging && restored)
            precharging = 0;
    endtask

    // Waveform steps, only while a bit line moves
    always begin
        wait (precharging || discharging);
        #(BITLINE_STEP_NS);
        advance_bitlines();
    end

    // Precharge on and off
    always @(pch_n) begin
        advance_bitlines();
        if (pch_n === 1'b0) begin
            for (int col = 0; col < 16; col++) begin
                bl_rate[col]  = (vdd_v - bl[col])  / t_precharge_ns;
                blb_rate[col] = (vdd_v - blb[col]) / t_precharge_ns;
            end
            precharging = 1;
        end else begin
            precharging = 0;
        end
    end

    // Write driver
    always @(wde) begin
        advance_bitlines();
        driving = (wde === 1'b1);
        advance_bitlines();
    end

    // ------------------------------------------------------------------ sense amplifiers
    // Differential at SAE, least of the columns
    always @(posedge sae) begin
        advance_bitlines();
        dv_sae_mv = 1000.0 * vdd_v;
        for (int col = 0; col < 16; col++)
            dv_sae_mv = real_min(dv_sae_mv, 1000.0 * real_max(bl[col] - blb[col], blb[col] - bl[col]));
    end

    // Sense and output latch of each column
    //   below offset_mv  Q unknown after the later of t_q_rise, t_q_fall
    //   otherwise        t_q = t_q_rise or t_q_fall + tau_sense * ln(dv_ref / dv)
    for (genvar col = 0; col < 16; col++) begin : column
        always @(posedge sae) begin : sense
            real  dv_mv;
            real  delay_ns;
            logic value;
            int   reset_mark;

            advance_bitlines();
            dv_mv = 1000.0 * real_max(bl[col] - blb[col], blb[col] - bl[col]);
            if (sae !== 1'b1 || trim_unknown || dv_mv < offset_mv) begin
                value    = 1'bx;
                delay_ns = real_max(t_q_rise_ns, t_q_fall_ns);
            end else begin
                value    = blb[col] < bl[col];
                delay_ns = (value ? t_q_rise_ns : t_q_fall_ns) + tau_sense_ns * $ln(dv_ref_mv / dv_mv);
            end

            reset_mark = reset_count;
            if (Q[col] !== value) begin
                #(real_max(0.0, delay_ns));
                if (RST_N === 1'b1 && reset_count == reset_mark)
                    Q[col] = value;
            end
        end
    end

    // Output reset
    always @(RST_N) begin
        if (RST_N !== 1'b1) begin
            reset_count++;
            Q = (RST_N === 1'b0) ? '0 : 'x;
        end
    end

endmodule
