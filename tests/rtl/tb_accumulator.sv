// Accumulator and DTC code testbench

`timescale 1ns / 1ps

module tb_accumulator;

    localparam int GAIN   = 5955;
    localparam int N_INT  = 7;
    localparam int EDGES  = 300;

    logic        clk_fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        rst_early_n = 1'b0;
    logic        rst_lead_n = 1'b0;
    logic        rst_offset_n = 1'b0;
    logic [3:0]  n_int = 4'(N_INT);
    logic [15:0] frac;
    logic [15:0] frac_ahead;
    logic [15:0] frac_far;
    logic [15:0] frac_farthest;
    logic [15:0] gain = 16'(GAIN);
    logic        gain_rising = 1'b0;
    logic        gain_falling = 1'b0;

    logic [3:0]  mod_current, mod_next;
    logic [15:0] lead_current, lead_next;
    logic [15:0] residue_current, residue_next;
    logic [7:0]  code_current, code_next;

    int passed = 0;
    int failed = 0;

    veera_accumulator #(.MOD_LATENCY(0)) accumulator_current (
        .clk_fb(clk_fb), .rst_n(rst_n), .rst_lead_n(rst_lead_n), .n_int(n_int), .frac(frac),
        .frac_kept(frac), .frac_loaded(frac_farthest), .load(frac_farthest != frac), .mod(mod_current), .residue_lead(lead_current));
    veera_dtc_code dtc_code_current (
        .clk_fb(clk_fb), .rst_n(rst_n), .rst_early_n(rst_early_n), .rst_lead_n(rst_lead_n), .rst_offset_n(rst_offset_n), .residue_lead(lead_current),
        .gain_ahead(gain), .gain_rising(gain_rising), .gain_falling(gain_falling), .offset(7'sd0),
        .fine_gain(9'd256), .forming_tap(), .residue(residue_current), .tap(), .overflow(), .fine_position(), .clamped(),
        .code(code_current));

    veera_accumulator #(.MOD_LATENCY(1)) accumulator_next (
        .clk_fb(clk_fb), .rst_n(rst_n), .rst_lead_n(rst_lead_n), .n_int(n_int), .frac(frac),
        .frac_kept(frac), .frac_loaded(frac_farthest), .load(frac_farthest != frac), .mod(mod_next), .residue_lead(lead_next));
    veera_dtc_code dtc_code_next (
        .clk_fb(clk_fb), .rst_n(rst_n), .rst_early_n(rst_early_n), .rst_lead_n(rst_lead_n), .rst_offset_n(rst_offset_n), .residue_lead(lead_next),
        .gain_ahead(gain), .gain_rising(gain_rising), .gain_falling(gain_falling), .offset(7'sd0),
        .fine_gain(9'd256), .forming_tap(), .residue(residue_next), .tap(), .overflow(), .fine_position(), .clamped(),
        .code(code_next));

    always #5 clk_fb = ~clk_fb;

    `include "check.svh"

    // Release the code's first stage and the accumulator's copy three edges
    // before the rest and its second and third stages two edges and one edge
    // before, as the four reset flops of the core do.
    task automatic reset_core();
        rst_n        = 1'b0;
        rst_early_n  = 1'b0;
        rst_lead_n   = 1'b0;
        rst_offset_n = 1'b0;
        repeat (3) @(negedge clk_fb);
        rst_lead_n = 1'b1;
        @(negedge clk_fb);
        rst_early_n = 1'b1;
        @(negedge clk_fb);
        rst_offset_n = 1'b1;
        @(negedge clk_fb);
        rst_n = 1'b1;
    endtask

    function automatic int ideal_code(input longint gain_value, input longint residue_value);
        longint rounded;
        rounded = (gain_value * residue_value + 2097152) >> 22;
        return (rounded > 255) ? 255 : int'(rounded);
    endfunction

    // run one fraction and record every fb period
    task automatic run_fraction(input int fraction, input logic [0:7][7:0] expected_mod, input logic [0:7][7:0] expected_code);
        int    mod_after  [EDGES];
        int    mod_held   [EDGES];
        int    mod_before [EDGES];
        int    residue_0  [EDGES];
        int    residue_1  [EDGES];
        int    code_0     [EDGES];
        int    code_1     [EDGES];
        longint fb_time;
        longint alignment, first_alignment;
        bit    aligned, codes_ok, sequence_ok;
        int    expected;

        $display("frac %0d: reset and run %0d fb edges", fraction, EDGES);
        frac       = 16'(fraction);
        frac_ahead = 16'(fraction);
        frac_far      = 16'(fraction);
        frac_farthest = 16'(fraction);
        reset_core();

        for (int j = 0; j < EDGES; j++) begin
            @(negedge clk_fb);
            mod_before[j] = (j == 0) ? N_INT : mod_held[j-1];
            mod_after[j]  = mod_current;
            mod_held[j]   = mod_next;
            residue_0[j]  = residue_current;
            residue_1[j]  = residue_next;
            code_0[j]     = code_current;
            code_1[j]     = code_next;
        end

        // compare with the hand-worked first edges
        sequence_ok = 1'b1;
        for (int j = 0; j < 8; j++) begin
            if (mod_after[j] != int'(expected_mod[j]) || code_0[j] != int'(expected_code[j])) begin
                sequence_ok = 1'b0;
                $display("  edge %0d: mod %0d code %0d, expected %0d and %0d",
                         j, mod_after[j], code_0[j], expected_mod[j], expected_code[j]);
            end
        end
        check($sformatf("frac %0d first eight mod and code values", fraction), sequence_ok);

        // Reference edge j+1 sits at (j+1)(N + F) VCO periods and fb edge
        // j+1 at the sum of the moduli, so refd - fb must be constant.
        fb_time = 0;
        aligned = 1'b1;
        for (int j = 0; j < EDGES - 1; j++) begin
            fb_time += mod_after[j];
            alignment = longint'(j + 1) * (N_INT * 65536 + fraction) + residue_0[j] - fb_time * 65536;
            if (j == 0) first_alignment = alignment;
            else if (alignment != first_alignment) aligned = 1'b0;
        end
        $display("  current-period alignment offset %0d / 65536 VCO periods", first_alignment);
        check($sformatf("frac %0d current-period refd - fb constant", fraction), aligned);

        fb_time = 0;
        aligned = 1'b1;
        for (int j = 0; j < EDGES - 1; j++) begin
            fb_time += mod_before[j];
            alignment = longint'(j + 1) * (N_INT * 65536 + fraction) + residue_1[j] - fb_time * 65536;
            if (j == 1) first_alignment = alignment;
            else if (j > 1 && alignment != first_alignment) aligned = 1'b0;
        end
        $display("  next-period alignment offset %0d / 65536 VCO periods", first_alignment);
        check($sformatf("frac %0d next-period refd - fb constant", fraction), aligned);

        // check every code against round(gain x r)
        codes_ok = 1'b1;
        for (int j = 0; j < EDGES; j++) begin
            expected = int'($floor(real'(GAIN) / 64.0 * real'(residue_0[j]) / 65536.0 + 0.5));
            if (expected > 255) expected = 255;
            if (code_0[j] != expected) codes_ok = 1'b0;
            expected = int'($floor(real'(GAIN) / 64.0 * real'(residue_1[j]) / 65536.0 + 0.5));
            if (expected > 255) expected = 255;
            if (code_1[j] != expected) codes_ok = 1'b0;
        end
        check($sformatf("frac %0d codes equal round(gain x r)", fraction), codes_ok);
    endtask

    // Walk the gain as the LMS does, with one step at most an edge and a
    // jump on a reload, and change the fraction now and then, announced
    // three periods ahead as the fb core does. Every code must equal the
    // rounded product of the gain three edges before it and the residue
    // after it.
    logic [15:0] gain_now;
    logic [15:0] gain_base;
    int          step;

    always @(posedge clk_fb) begin
        gain_rising  <= (step > 0);
        gain_falling <= (step < 0);
        gain_now     <= 16'(int'(gain_base) + step);
        frac         <= frac_ahead;
        frac_ahead   <= frac_far;
        frac_far     <= frac_farthest;
    end

    task automatic run_walk(input int edges);
        int          seed;
        int          steps;
        int          jumps;
        int          changes;
        bit          codes_ok;
        bit          residues_ok;
        logic [15:0] gain_before;
        logic [15:0] gain_earlier;
        logic [15:0] gain_earliest;
        logic [15:0] acc_before;

        $display("walk: %0d fb edges with gain steps and jumps and fraction changes", edges);
        seed        = 7;
        steps       = 0;
        jumps       = 0;
        changes     = 0;
        codes_ok    = 1'b1;
        residues_ok = 1'b1;
        frac        = 16'd63766;
        frac_ahead  = 16'd63766;
        frac_far      = 16'd63766;
        frac_farthest = 16'd63766;
        gain_now    = 16'd6164;
        gain_base   = 16'd6164;
        gain        = 16'd6164;
        step        = 0;
        reset_core();

        for (int j = 0; j < edges; j++) begin
            @(negedge clk_fb);
            if (j > 2) begin
                if (code_current != 8'(ideal_code(gain_earliest, residue_current))
                    || code_next != 8'(ideal_code(gain_earliest, residue_next))) codes_ok = 1'b0;
            end
            if (j > 0 && (residue_current != ~accumulator_current.acc || residue_next != ~acc_before)) residues_ok = 1'b0;
            gain_earliest = gain_earlier;
            gain_earlier  = gain_before;
            gain_before   = gain_now;
            acc_before  = accumulator_current.acc;

            // pick the gain and fraction for the coming period
            gain_base = ($unsigned($random(seed)) % 64 == 0) ? 16'($unsigned($random(seed)) % 20000) : gain_now;
            if (gain_base != gain_now) jumps++;
            step = int'($unsigned($random(seed)) % 3) - 1;
            if (gain_base == 16'd0 && step < 0) step = 0;
            if (step != 0) steps++;
            gain = gain_base;
            if ($unsigned($random(seed)) % 50 == 0) begin
                frac_farthest = 16'($unsigned($random(seed)));
                changes++;
            end
        end
        $display("  %0d gain steps, %0d jumps, %0d fraction changes", steps, jumps, changes);
        check("walk: codes equal round(gain x r) of the gain three edges before", codes_ok);
        check("walk: residues follow the accumulator through fraction changes", residues_ok);
        step      = 0;
        gain_base = 16'(GAIN);
    endtask

    initial begin
        gain_base = 16'(GAIN);
        step      = 0;
        run_fraction(63766, {8'd7, 8'd8, 8'd8, 8'd8, 8'd8, 8'd8, 8'd8, 8'd8},
                     {8'd3, 8'd5, 8'd8, 8'd10, 8'd13, 8'd15, 8'd18, 8'd20});
        run_fraction(32768, {8'd7, 8'd8, 8'd7, 8'd8, 8'd7, 8'd8, 8'd7, 8'd8},
                     {8'd47, 8'd93, 8'd47, 8'd93, 8'd47, 8'd93, 8'd47, 8'd93});

        // clamp a gain that overflows the code range
        $display("gain 65535: check the clamp");
        gain       = 16'hffff;
        frac       = 16'd32768;
        frac_ahead = 16'd32768;
        frac_far      = 16'd32768;
        frac_farthest = 16'd32768;
        reset_core();
        repeat (4) @(negedge clk_fb);
        check("code clamps at 255", code_current == 8'd255 && code_next == 8'd255);

        run_walk(4000);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
